* =============================================================================
* demux.sp    Latch-tree 1:4 demultiplexer on CK2 and CK4
* =============================================================================

.subckt demux D CK2 CK2B CK4 CK4B Q3 Q2 Q1 Q0 VDD VSS

* -----------------------------------------------------------------------------
* First rank, one bit each
* -----------------------------------------------------------------------------

* bit at the CK4 rising edge
Nfirst0_data_p         first0_up_data     D                  VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst0_clock_pa       first0_up_clock    CK2                first0_up_data     VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst0_clock_pb       first0_store       CK4                first0_up_clock    VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst0_clock_nb       first0_store       CK4B               first0_down_clock  VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst0_clock_na       first0_down_clock  CK2B               first0_down_data   VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst0_data_n         first0_down_data   D                  VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst0_keep_p         first0_keep_up     bit0               VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst0_hold_pa        first0_store       CK2B               first0_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst0_hold_pb        first0_store       CK4B               first0_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst0_hold_na        first0_store       CK2                first0_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst0_hold_nb        first0_store       CK4                first0_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst0_keep_n         first0_keep_down   bit0               VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst0_out_p          bit0               first0_store       VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper
Nfirst0_out_n          bit0               first0_store       VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper

* bit at the next CK2 falling edge
Nfirst1_data_p         first1_up_data     D                  VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst1_clock_pa       first1_up_clock    CK2B               first1_up_data     VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst1_clock_pb       first1_store       CK4B               first1_up_clock    VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst1_clock_nb       first1_store       CK4                first1_down_clock  VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst1_clock_na       first1_down_clock  CK2                first1_down_data   VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst1_data_n         first1_down_data   D                  VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst1_keep_p         first1_keep_up     bit1               VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst1_hold_pa        first1_store       CK2                first1_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst1_hold_pb        first1_store       CK4                first1_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst1_hold_na        first1_store       CK2B               first1_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst1_hold_nb        first1_store       CK4B               first1_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst1_keep_n         first1_keep_down   bit1               VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst1_out_p          bit1               first1_store       VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper
Nfirst1_out_n          bit1               first1_store       VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper

* bit at the CK4 falling edge
Nfirst2_data_p         first2_up_data     D                  VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst2_clock_pa       first2_up_clock    CK2                first2_up_data     VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst2_clock_pb       first2_store       CK4B               first2_up_clock    VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst2_clock_nb       first2_store       CK4                first2_down_clock  VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst2_clock_na       first2_down_clock  CK2B               first2_down_data   VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst2_data_n         first2_down_data   D                  VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst2_keep_p         first2_keep_up     bit2               VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst2_hold_pa        first2_store       CK2B               first2_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst2_hold_pb        first2_store       CK4                first2_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst2_hold_na        first2_store       CK2                first2_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst2_hold_nb        first2_store       CK4B               first2_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst2_keep_n         first2_keep_down   bit2               VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst2_out_p          bit2               first2_store       VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper
Nfirst2_out_n          bit2               first2_store       VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper

* bit at the following CK2 falling edge
Nfirst3_data_p         first3_up_data     D                  VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst3_clock_pa       first3_up_clock    CK2B               first3_up_data     VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst3_clock_pb       first3_store       CK4                first3_up_clock    VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst3_clock_nb       first3_store       CK4B               first3_down_clock  VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst3_clock_na       first3_down_clock  CK2                first3_down_data   VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst3_data_n         first3_down_data   D                  VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nfirst3_keep_p         first3_keep_up     bit3               VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst3_hold_pa        first3_store       CK2                first3_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst3_hold_pb        first3_store       CK4B               first3_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst3_hold_na        first3_store       CK2B               first3_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst3_hold_nb        first3_store       CK4                first3_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst3_keep_n         first3_keep_down   bit3               VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nfirst3_out_p          bit3               first3_store       VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper
Nfirst3_out_n          bit3               first3_store       VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper

* -----------------------------------------------------------------------------
* Second rank
* -----------------------------------------------------------------------------

* bit2 held over the next CK4 rising edge
Ndelay2_data_p         delay2_up_data     bit2               VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay2_clock_pa       delay2_up_clock    CK2                delay2_up_data     VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay2_clock_pb       delay2_store       CK4                delay2_up_clock    VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay2_clock_nb       delay2_store       CK4B               delay2_down_clock  VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay2_clock_na       delay2_down_clock  CK2B               delay2_down_data   VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay2_data_n         delay2_down_data   bit2               VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay2_keep_p         delay2_keep_up     late2              VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay2_hold_pa        delay2_store       CK2B               delay2_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay2_hold_pb        delay2_store       CK4B               delay2_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay2_hold_na        delay2_store       CK2                delay2_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay2_hold_nb        delay2_store       CK4                delay2_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay2_keep_n         delay2_keep_down   late2              VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay2_out_p          late2              delay2_store       VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper
Ndelay2_out_n          late2              delay2_store       VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper

* bit3 held over the next CK4 rising edge
Ndelay3_data_p         delay3_up_data     bit3               VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay3_clock_pa       delay3_up_clock    CK2                delay3_up_data     VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay3_clock_pb       delay3_store       CK4                delay3_up_clock    VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay3_clock_nb       delay3_store       CK4B               delay3_down_clock  VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay3_clock_na       delay3_down_clock  CK2B               delay3_down_data   VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay3_data_n         delay3_down_data   bit3               VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Ndelay3_keep_p         delay3_keep_up     late3              VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay3_hold_pa        delay3_store       CK2B               delay3_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay3_hold_pb        delay3_store       CK4B               delay3_keep_up     VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay3_hold_na        delay3_store       CK2                delay3_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay3_hold_nb        delay3_store       CK4                delay3_keep_down   VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay3_keep_n         delay3_keep_down   late3              VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Ndelay3_out_p          late3              delay3_store       VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper
Ndelay3_out_n          late3              delay3_store       VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ drives the next latch and the keeper

* -----------------------------------------------------------------------------
* Output rank
* -----------------------------------------------------------------------------

* earliest bit
Nout0_data_p           out0_up_data       late2              VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout0_clock_pa         out0_up_clock      CK2                out0_up_data       VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout0_clock_pb         out0_store         CK4B               out0_up_clock      VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout0_clock_nb         out0_store         CK4                out0_down_clock    VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout0_clock_na         out0_down_clock    CK2B               out0_down_data     VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout0_data_n           out0_down_data     late2              VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout0_keep_p           out0_keep_up       Q0                 VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout0_hold_pa          out0_store         CK2B               out0_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout0_hold_pb          out0_store         CK4                out0_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout0_hold_na          out0_store         CK2                out0_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout0_hold_nb          out0_store         CK4B               out0_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout0_keep_n           out0_keep_down     Q0                 VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout0_out_p            Q0                 out0_store         VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop
Nout0_out_n            Q0                 out0_store         VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop

* second bit
Nout1_data_p           out1_up_data       late3              VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout1_clock_pa         out1_up_clock      CK2                out1_up_data       VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout1_clock_pb         out1_store         CK4B               out1_up_clock      VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout1_clock_nb         out1_store         CK4                out1_down_clock    VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout1_clock_na         out1_down_clock    CK2B               out1_down_data     VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout1_data_n           out1_down_data     late3              VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout1_keep_p           out1_keep_up       Q1                 VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout1_hold_pa          out1_store         CK2B               out1_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout1_hold_pb          out1_store         CK4                out1_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout1_hold_na          out1_store         CK2                out1_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout1_hold_nb          out1_store         CK4B               out1_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout1_keep_n           out1_keep_down     Q1                 VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout1_out_p            Q1                 out1_store         VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop
Nout1_out_n            Q1                 out1_store         VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop

* third bit
Nout2_data_p           out2_up_data       bit0               VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout2_clock_pa         out2_up_clock      CK2                out2_up_data       VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout2_clock_pb         out2_store         CK4B               out2_up_clock      VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout2_clock_nb         out2_store         CK4                out2_down_clock    VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout2_clock_na         out2_down_clock    CK2B               out2_down_data     VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout2_data_n           out2_down_data     bit0               VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout2_keep_p           out2_keep_up       Q2                 VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout2_hold_pa          out2_store         CK2B               out2_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout2_hold_pb          out2_store         CK4                out2_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout2_hold_na          out2_store         CK2                out2_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout2_hold_nb          out2_store         CK4B               out2_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout2_keep_n           out2_keep_down     Q2                 VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout2_out_p            Q2                 out2_store         VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop
Nout2_out_n            Q2                 out2_store         VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop

* latest bit
Nout3_data_p           out3_up_data       bit1               VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout3_clock_pa         out3_up_clock      CK2                out3_up_data       VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout3_clock_pb         out3_store         CK4B               out3_up_clock      VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout3_clock_nb         out3_store         CK4                out3_down_clock    VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout3_clock_na         out3_down_clock    CK2B               out3_down_data     VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout3_data_n           out3_down_data     bit1               VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ three in series, so two fins
Nout3_keep_p           out3_keep_up       Q3                 VDD                VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout3_hold_pa          out3_store         CK2B               out3_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout3_hold_pb          out3_store         CK4                out3_keep_up       VDD  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout3_hold_na          out3_store         CK2                out3_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout3_hold_nb          out3_store         CK4B               out3_keep_down     VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout3_keep_n           out3_keep_down     Q3                 VSS                VSS  nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07        $ holds against leakage only
Nout3_out_p            Q3                 out3_store         VDD                VDD  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop
Nout3_out_n            Q3                 out3_store         VSS                VSS  nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07      $ drives the output wire and the capturing flop

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------

Cw_first0_store        first0_store       VSS  {cwire*cscale}
Cw_first0_up_data      first0_up_data     VSS  {cwire*cscale}
Cw_first0_up_clock     first0_up_clock    VSS  {cwire*cscale}
Cw_first0_down_data    first0_down_data   VSS  {cwire*cscale}
Cw_first0_down_clock   first0_down_clock  VSS  {cwire*cscale}
Cw_first0_keep_up      first0_keep_up     VSS  {cwire*cscale}
Cw_first0_keep_down    first0_keep_down   VSS  {cwire*cscale}
Cw_bit0                bit0               VSS  {cwire*cscale}
Cw_first1_store        first1_store       VSS  {cwire*cscale}
Cw_first1_up_data      first1_up_data     VSS  {cwire*cscale}
Cw_first1_up_clock     first1_up_clock    VSS  {cwire*cscale}
Cw_first1_down_data    first1_down_data   VSS  {cwire*cscale}
Cw_first1_down_clock   first1_down_clock  VSS  {cwire*cscale}
Cw_first1_keep_up      first1_keep_up     VSS  {cwire*cscale}
Cw_first1_keep_down    first1_keep_down   VSS  {cwire*cscale}
Cw_bit1                bit1               VSS  {cwire*cscale}
Cw_first2_store        first2_store       VSS  {cwire*cscale}
Cw_first2_up_data      first2_up_data     VSS  {cwire*cscale}
Cw_first2_up_clock     first2_up_clock    VSS  {cwire*cscale}
Cw_first2_down_data    first2_down_data   VSS  {cwire*cscale}
Cw_first2_down_clock   first2_down_clock  VSS  {cwire*cscale}
Cw_first2_keep_up      first2_keep_up     VSS  {cwire*cscale}
Cw_first2_keep_down    first2_keep_down   VSS  {cwire*cscale}
Cw_bit2                bit2               VSS  {cwire*cscale}
Cw_first3_store        first3_store       VSS  {cwire*cscale}
Cw_first3_up_data      first3_up_data     VSS  {cwire*cscale}
Cw_first3_up_clock     first3_up_clock    VSS  {cwire*cscale}
Cw_first3_down_data    first3_down_data   VSS  {cwire*cscale}
Cw_first3_down_clock   first3_down_clock  VSS  {cwire*cscale}
Cw_first3_keep_up      first3_keep_up     VSS  {cwire*cscale}
Cw_first3_keep_down    first3_keep_down   VSS  {cwire*cscale}
Cw_bit3                bit3               VSS  {cwire*cscale}
Cw_delay2_store        delay2_store       VSS  {cwire*cscale}
Cw_delay2_up_data      delay2_up_data     VSS  {cwire*cscale}
Cw_delay2_up_clock     delay2_up_clock    VSS  {cwire*cscale}
Cw_delay2_down_data    delay2_down_data   VSS  {cwire*cscale}
Cw_delay2_down_clock   delay2_down_clock  VSS  {cwire*cscale}
Cw_delay2_keep_up      delay2_keep_up     VSS  {cwire*cscale}
Cw_delay2_keep_down    delay2_keep_down   VSS  {cwire*cscale}
Cw_late2               late2              VSS  {cwire*cscale}
Cw_delay3_store        delay3_store       VSS  {cwire*cscale}
Cw_delay3_up_data      delay3_up_data     VSS  {cwire*cscale}
Cw_delay3_up_clock     delay3_up_clock    VSS  {cwire*cscale}
Cw_delay3_down_data    delay3_down_data   VSS  {cwire*cscale}
Cw_delay3_down_clock   delay3_down_clock  VSS  {cwire*cscale}
Cw_delay3_keep_up      delay3_keep_up     VSS  {cwire*cscale}
Cw_delay3_keep_down    delay3_keep_down   VSS  {cwire*cscale}
Cw_late3               late3              VSS  {cwire*cscale}
Cw_out0_store          out0_store         VSS  {cwire*cscale}
Cw_out0_up_data        out0_up_data       VSS  {cwire*cscale}
Cw_out0_up_clock       out0_up_clock      VSS  {cwire*cscale}
Cw_out0_down_data      out0_down_data     VSS  {cwire*cscale}
Cw_out0_down_clock     out0_down_clock    VSS  {cwire*cscale}
Cw_out0_keep_up        out0_keep_up       VSS  {cwire*cscale}
Cw_out0_keep_down      out0_keep_down     VSS  {cwire*cscale}
Cw_out1_store          out1_store         VSS  {cwire*cscale}
Cw_out1_up_data        out1_up_data       VSS  {cwire*cscale}
Cw_out1_up_clock       out1_up_clock      VSS  {cwire*cscale}
Cw_out1_down_data      out1_down_data     VSS  {cwire*cscale}
Cw_out1_down_clock     out1_down_clock    VSS  {cwire*cscale}
Cw_out1_keep_up        out1_keep_up       VSS  {cwire*cscale}
Cw_out1_keep_down      out1_keep_down     VSS  {cwire*cscale}
Cw_out2_store          out2_store         VSS  {cwire*cscale}
Cw_out2_up_data        out2_up_data       VSS  {cwire*cscale}
Cw_out2_up_clock       out2_up_clock      VSS  {cwire*cscale}
Cw_out2_down_data      out2_down_data     VSS  {cwire*cscale}
Cw_out2_down_clock     out2_down_clock    VSS  {cwire*cscale}
Cw_out2_keep_up        out2_keep_up       VSS  {cwire*cscale}
Cw_out2_keep_down      out2_keep_down     VSS  {cwire*cscale}
Cw_out3_store          out3_store         VSS  {cwire*cscale}
Cw_out3_up_data        out3_up_data       VSS  {cwire*cscale}
Cw_out3_up_clock       out3_up_clock      VSS  {cwire*cscale}
Cw_out3_down_data      out3_down_data     VSS  {cwire*cscale}
Cw_out3_down_clock     out3_down_clock    VSS  {cwire*cscale}
Cw_out3_keep_up        out3_keep_up       VSS  {cwire*cscale}
Cw_out3_keep_down      out3_keep_down     VSS  {cwire*cscale}

.ends demux
