.. ===========================================================================
.. strobe_chain_duty_cycle.rst    Strobe chain duty error over the seeds
.. ===========================================================================

Strobe chain duty-cycle error at ss
===================================

With fe_gain on each strobe leg and EN on strobe_amp, the delay bench at ss
(``signoff sim signoff/lonar.toml delay --corner ss``) gave a CK duty-cycle
error of 2.23 ps without mismatch, and values from -1.9 to 5.7 ps over the
20 seeds, against the 4 ps that the timing budget allows for the whole
chain.

The error is already present at CLK, the strobe_amp output, which the
chain deck also records: 2.79 ps without mismatch and -1.6 to 4.8 ps over
the seeds. The preamble gate and the delay line at code 0 add little to it
and move it by under 2 ps either way. The strobe_amp block bench, whose legs
swing +-130 mV about the trip point of a replica inverter, gives 0.62 ps at
ss, so most of the systematic part comes from the legs' waveforms at INP
and INN and not from the receiver alone.

Not fixed. Two causes fit the figures and were not separated by a run. The
pads are driven between VDD/2 - 0.3 V and VDD/2 + 0.3 V, as a push-pull
driver with an even duty cycle would drive them, so the pad common mode
lies half way between VDD/2 and V_T. Both legs carry that offset through
fe_term and fe_gain, and the receiver turns a common-mode error into a duty
error (about 0.05 ps per mV in the block bench). The legs' gain stages also
pass their own offsets straight to the receiver's inputs. fe_term and
fe_gain are being redesigned for a low A1, which changes both terms, so the
chain must be run again on those cells before the receiver is resized.

With the linear termination
---------------------------

The same bench on the linear fe_term, with the gain in fe_gain, gave at ss
2.59 ps without mismatch and -1.83 to 7.01 ps over the 20 seeds, and at ff
2.90 ps at worst. At ss the error at CLK reaches 5.94 ps over the seeds
(2.95 ps without mismatch), and the gate and the line move it by at most
1.99 ps. The excess therefore still comes from the legs and strobe_amp.
The chain deck does not record INP and INN, so the two were not separated,
and no strobe_amp change was run against it.
