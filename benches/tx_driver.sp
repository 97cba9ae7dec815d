tx_driver bench
* =============================================================================
* tx_driver.sp    Driver output resistance, levels and edges
* =============================================================================
*
* params.inc may set vterm, the termination voltage (0.33 V unless set), and
* tx_trim, the series-resistor trim of every driver (1 unless set).

.include corner.inc
.include cells.inc
.param vterm=0.33
.param tx_trim=1
.include params.inc
.param vstep=0.01

Vvdd     vdd     0       {vdd}
Vterm    term    0       {vterm}
Vterm2   term2   0       {vterm+vstep}

* -----------------------------------------------------------------------------
* Static levels
* -----------------------------------------------------------------------------
* Each level is solved at two termination voltages 10 mV apart for the
* small-signal resistance beside the chord value.

Rhi_in   vdd     dhi     50
Xhi      dhi     phi     vdd     0       tx_driver trim={tx_trim}
Rhi      phi     term    40
Rhi2_in  vdd     dhi2    50
Xhi2     dhi2    phi2    vdd     0       tx_driver trim={tx_trim}
Rhi2     phi2    term2   40
Rlo_in   0       dlo     50
Xlo      dlo     plo     vdd     0       tx_driver trim={tx_trim}
Rlo      plo     term    40
Rlo2_in  0       dlo2    50
Xlo2     dlo2    plo2    vdd     0       tx_driver trim={tx_trim}
Rlo2     plo2    term2   40

* -----------------------------------------------------------------------------
* Edges into the near-end load
* -----------------------------------------------------------------------------
* The line input looks like 40 Ohm for two line delays, so the pad and 40 Ohm
* to vterm load the driver as the channel does until the first reflection.

Vd       src     0       pwl(0 0  185p 0  200p {vdd}  385p {vdd}  400p 0  485p 0  500p {vdd}
+                            585p {vdd}  600p 0  985p 0  1000p {vdd}  1985p {vdd}  2000p 0)
Rsrc     src     d       50
Vdut     vdut    0       {vdd}
Xdut     d       pad     vdut    0       tx_driver trim={tx_trim}
Cpad     pad     0       {200f*cscale}
Rline    pad     term    40

.control
tran 0.5p 2.4n 0 0.5p

* levels and resistance
meas tran v_high_v find v(phi) at=50p
meas tran v_low_v find v(plo) at=50p
meas tran v_high_2 find v(phi2) at=50p
meas tran v_low_2 find v(plo2) at=50p
let vt = v(term)[0]
let vs = v(term2)[0] - vt
let i_high = (v_high_v - vt) / 40
let i_low = (vt - v_low_v) / 40
let i_high_ma = i_high * 1000
let i_low_ma = i_low * 1000
let r_high_ohm = (v(vdd)[0] - v_high_v) / i_high
let r_low_ohm = v_low_v / i_low
let rs_high_ohm = -(v_high_2 - v_high_v) / ((v_high_2 - vt - vs) / 40 - i_high)
let rs_low_ohm = (v_low_2 - v_low_v) / ((vt + vs - v_low_2) / 40 - i_low)

* edges, 20 to 80 percent of the static swing
let v20 = v_low_v + 0.2 * (v_high_v - v_low_v)
let v80 = v_low_v + 0.8 * (v_high_v - v_low_v)
let vmid = (v_low_v + v_high_v) / 2
let dmid = v(vdd)[0] / 2
meas tran t_rise trig v(pad) val=$&v20 rise=3 targ v(pad) val=$&v80 rise=3
meas tran t_fall trig v(pad) val=$&v80 fall=3 targ v(pad) val=$&v20 fall=3
meas tran t_up trig v(src) val=$&dmid rise=3 targ v(pad) val=$&vmid rise=3
meas tran t_down trig v(src) val=$&dmid fall=3 targ v(pad) val=$&vmid fall=3
meas tran i_supply avg i(vdut) from=185p to=2185p
let rise_ps = t_rise * 1e12
let fall_ps = t_fall * 1e12
let delay_rise_ps = t_up * 1e12
let delay_fall_ps = t_down * 1e12
let supply_ma = -i_supply * 1000

echo "tx_driver.v_high_v = $&v_high_v"
echo "tx_driver.v_low_v = $&v_low_v"
echo "tx_driver.i_high_ma = $&i_high_ma"
echo "tx_driver.i_low_ma = $&i_low_ma"
echo "tx_driver.r_high_ohm = $&r_high_ohm"
echo "tx_driver.r_low_ohm = $&r_low_ohm"
echo "tx_driver.rs_high_ohm = $&rs_high_ohm"
echo "tx_driver.rs_low_ohm = $&rs_low_ohm"
echo "tx_driver.rise_ps = $&rise_ps"
echo "tx_driver.fall_ps = $&fall_ps"
echo "tx_driver.delay_rise_ps = $&delay_rise_ps"
echo "tx_driver.delay_fall_ps = $&delay_fall_ps"
echo "tx_driver.supply_ma = $&supply_ma"
.endc

.end
