* =============================================================================
* sampler.sp    StrongARM sampler with retiming output latch
* =============================================================================

.subckt sampler IN VREF CK CKB Q QB VDD VSS

* -----------------------------------------------------------------------------
* StrongARM comparator
* -----------------------------------------------------------------------------

* tail and input pair
Ntail                  tail               CK                 VSS                VSS  nmos_slvt nfin=4 nf=6  asej=1.75e-14 adej=1.75e-14 psej=1.62e-06 pdej=1.62e-06        $ sets the discharge current and so the resolve time at ss
Ninput_in              drain_in           IN                 tail               VSS  nmos_slvt nfin=4 nf=4  asej=1.166e-14 adej=1.166e-14 psej=1.08e-06 pdej=1.08e-06      $ 16 fins hold the pair to 2.5 mV sigma of offset
Ninput_ref             drain_ref          VREF               tail               VSS  nmos_slvt nfin=4 nf=4  asej=1.166e-14 adej=1.166e-14 psej=1.08e-06 pdej=1.08e-06      $ matched to Ninput_in

* regenerative pair
Nlatch_in              out_in             out_ref            drain_in           VSS  nmos_slvt nfin=2 nf=2  asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07      $ regeneration gain against its share of offset
Nlatch_ref             out_ref            out_in             drain_ref          VSS  nmos_slvt nfin=2 nf=2  asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07      $ matched to Nlatch_in
Nlatch_in_p            out_in             out_ref            VDD                VDD  pmos_slvt nfin=2 nf=2  asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07      $ restores the losing output to VDD
Nlatch_ref_p           out_ref            out_in             VDD                VDD  pmos_slvt nfin=2 nf=2  asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07      $ matched to Nlatch_in_p

* precharge while CK is low
* The input pair drains get no precharge devices. They reset through the
* regenerative NMOS to about VDD less a threshold, which lowers the kick
* onto IN at the firing edge.
Nprecharge_in          out_in             CK                 VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ resets out_in well inside the 100 ps low phase
Nprecharge_ref         out_ref            CK                 VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ matched to Nprecharge_in

* -----------------------------------------------------------------------------
* Buffers and NOR set-reset latch
* -----------------------------------------------------------------------------

* buffers keep the latch state off the StrongARM outputs
Nbuffer_set_p          set                out_in             VDD                VDD  pmos_slvt nfin=4 nf=1  asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07        $ trip point near VDD, so set rises early in the fall of out_in
Nbuffer_set_n          set                out_in             VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ light load on out_in, same on both sides
Nbuffer_reset_p        reset              out_ref            VDD                VDD  pmos_slvt nfin=4 nf=1  asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07        $ matched to Nbuffer_set_p
Nbuffer_reset_n        reset              out_ref            VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ matched to Nbuffer_set_n

* The feedback input of each NOR is placed next to the output in the PMOS
* stack. It switches last, and its source then already sits at VDD.
Nnor_set_pa            nor_set_mid        set                VDD                VDD  pmos_slvt nfin=4 nf=1  asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07        $ two in series, so four fins for the rising output
Nnor_set_pb            hold_qb            hold_q             nor_set_mid        VDD  pmos_slvt nfin=4 nf=1  asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07        $ two in series, so four fins for the rising output
Nnor_set_na            hold_qb            set                VSS                VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07      $ pulls the output low as soon as its input rises
Nnor_set_nb            hold_qb            hold_q             VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds the state only, light against the rising output

Nnor_reset_pa          nor_reset_mid      reset              VDD                VDD  pmos_slvt nfin=4 nf=1  asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07        $ two in series, so four fins for the rising output
Nnor_reset_pb          hold_q             hold_qb            nor_reset_mid      VDD  pmos_slvt nfin=4 nf=1  asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07        $ two in series, so four fins for the rising output
Nnor_reset_na          hold_q             reset              VSS                VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07      $ pulls the output low as soon as its input rises
Nnor_reset_nb          hold_q             hold_qb            VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds the state only, light against the rising output

* follower pull-ups
* Each buffer output also lifts the latch output that it does not pull down,
* through an NMOS follower, so that output rises with its partner's fall
* instead of after it. The PMOS stack takes it on from about VDD less a
* threshold.
Nfollower_q            VDD                set                hold_q             VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07      $ most of the rise of hold_q, against Nnor_reset_nb
Nfollower_qb           VDD                reset              hold_qb            VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07      $ matched to Nfollower_q

* -----------------------------------------------------------------------------
* Output latch, transparent while CK is low
* -----------------------------------------------------------------------------

* inputs from the set-reset latch
Npass_q_p              pass_q_p           hold_q             VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ one fin keeps the load on the set-reset latch light
Npass_q_pc             store_qb           CK                 pass_q_p           VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ same size as the data device in series
Npass_q_nc             store_qb           CKB                pass_q_n           VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ same size as the data device in series
Npass_q_n              pass_q_n           hold_q             VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ one fin keeps the load on the set-reset latch light
Npass_qb_p             pass_qb_p          hold_qb            VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ one fin keeps the load on the set-reset latch light
Npass_qb_pc            store_q            CK                 pass_qb_p          VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ same size as the data device in series
Npass_qb_nc            store_q            CKB                pass_qb_n          VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ same size as the data device in series
Npass_qb_n             pass_qb_n          hold_qb            VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ one fin keeps the load on the set-reset latch light

* keeper while CK is high
Nkeep_q_p              keep_q_p           store_q            VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_q_pc             store_qb           CKB                keep_q_p           VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_q_nc             store_qb           CK                 keep_q_n           VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_q_n              keep_q_n           store_q            VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_qb_p             keep_qb_p          store_qb           VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_qb_pc            store_q            CKB                keep_qb_p          VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_qb_nc            store_q            CK                 keep_qb_n          VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage
Nkeep_qb_n             keep_qb_n          store_qb           VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds only against leakage

* output drivers
Ndrive_q_p             Q                  store_qb           VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the demux input and its wire
Ndrive_q_n             Q                  store_qb           VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the demux input and its wire
Ndrive_qb_p            QB                 store_q            VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ same load as Q, so both edges match
Ndrive_qb_n            QB                 store_q            VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ same load as Q, so both edges match

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------

Cw_tail                tail               VSS  {cwire*cscale}
Cw_drain_in            drain_in           VSS  {cwire*cscale}
Cw_drain_ref           drain_ref          VSS  {cwire*cscale}
Cw_out_in              out_in             VSS  {cwire*cscale}
Cw_out_ref             out_ref            VSS  {cwire*cscale}
Cw_hold_q              hold_q             VSS  {cwire*cscale}
Cw_hold_qb             hold_qb            VSS  {cwire*cscale}
Cw_set                 set                VSS  {cwire*cscale}
Cw_reset               reset              VSS  {cwire*cscale}
Cw_nor_set_mid         nor_set_mid        VSS  {cwire*cscale}
Cw_nor_reset_mid       nor_reset_mid      VSS  {cwire*cscale}
Cw_store_q             store_q            VSS  {cwire*cscale}
Cw_store_qb            store_qb           VSS  {cwire*cscale}
Cw_pass_q_p            pass_q_p           VSS  {cwire*cscale}
Cw_pass_q_n            pass_q_n           VSS  {cwire*cscale}
Cw_pass_qb_p           pass_qb_p          VSS  {cwire*cscale}
Cw_pass_qb_n           pass_qb_n          VSS  {cwire*cscale}
Cw_keep_q_p            keep_q_p           VSS  {cwire*cscale}
Cw_keep_q_n            keep_q_n           VSS  {cwire*cscale}
Cw_keep_qb_p           keep_qb_p          VSS  {cwire*cscale}
Cw_keep_qb_n           keep_qb_n          VSS  {cwire*cscale}

.ends sampler
