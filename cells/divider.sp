* =============================================================================
* divider.sp    resettable divide by 2 and by 4
* =============================================================================

.subckt divider CK RST CK2 CK2B CK4 CK4B VDD VSS

* -----------------------------------------------------------------------------
* Clock and reset buffers
* -----------------------------------------------------------------------------
Nmnk1    ckn      CK       VSS      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ drives sixteen clocked gates
Nmpk1    ckn      CK       VDD      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ drives sixteen clocked gates
Nmnk2    ckp      ckn      VSS      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ drives sixteen clocked gates
Nmpk2    ckp      ckn      VDD      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ drives sixteen clocked gates
Nmnr1    rstn     RST      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ minimum, keeps the load on RST_DIV small
Nmpr1    rstn     RST      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ minimum, keeps the load on RST_DIV small

* -----------------------------------------------------------------------------
* Local complements
* -----------------------------------------------------------------------------
* The next states come from CK2 and CK4 alone, never from CK2B or CK4B, so a
* pair that starts out equal after power-up is corrected on the first edge.
Nmnt1    ck2n     CK2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ feeds the toggle and the select, minimum
Nmpt1    ck2n     CK2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ feeds the toggle and the select, minimum
Nmnt2    ck4n     CK4      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ feeds the select, minimum
Nmpt2    ck4n     CK4      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ feeds the select, minimum

* -----------------------------------------------------------------------------
* Divide by 2
* -----------------------------------------------------------------------------
* CK2 toggles and CK2B copies it
* master, open while CK is low
Nmna1    am1      ckn      ck2n     VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpa1    am1      ckp      ck2n     VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpa2    am2      am1      VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND pull-up, drives the slave
Nmqa2    am2      rstn     VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND pull-up, drives the slave
Nmna2    am2      am1      ax1      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NAND stack, twice the pull-up
Nmoa2    ax1      rstn     VSS      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NAND stack, twice the pull-up
Nmpa3    ax2      am2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmqa3    am1      ckn      ax2      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmna3    am1      ckp      ax3      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmoa3    ax3      am2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
* slave, open while CK is high
Nmna4    as1      ckp      am2      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpa4    as1      ckn      am2      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpa5    as2      as1      ax4      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR stack, doubled to match the pull-down
Nmqa5    ax4      RST      VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR stack, doubled to match the pull-down
Nmna5    as2      as1      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NOR pull-down, minimum
Nmoa5    as2      RST      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NOR pull-down, minimum
Nmpa6    ax5      as2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmqa6    as1      ckp      ax5      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmna6    as1      ckn      ax6      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmoa6    ax6      as2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
* output
Nmna7    CK2      as1      VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load
Nmpa7    CK2      as1      VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load

* master, open while CK is low
Nmnb1    bm1      ckn      CK2      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpb1    bm1      ckp      CK2      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpb2    bm2      bm1      bx1      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR stack, twice the pull-down
Nmqb2    bx1      RST      VDD      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR stack, twice the pull-down
Nmnb2    bm2      bm1      VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-down, drives the slave
Nmob2    bm2      RST      VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-down, drives the slave
Nmpb3    bx2      bm2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmqb3    bm1      ckn      bx2      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmnb3    bm1      ckp      bx3      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmob3    bx3      bm2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
* slave, open while CK is high
Nmnb4    bs1      ckp      bm2      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpb4    bs1      ckn      bm2      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpb5    bs2      bs1      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NAND pull-up, minimum
Nmqb5    bs2      rstn     VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NAND pull-up, minimum
Nmnb5    bs2      bs1      bx4      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND stack, doubled to match the pull-up
Nmob5    bx4      rstn     VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND stack, doubled to match the pull-up
Nmpb6    bx5      bs2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmqb6    bs1      ckp      bx5      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmnb6    bs1      ckn      bx6      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmob6    bx6      bs2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
* output
Nmnb7    CK2B     bs1      VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load
Nmpb7    CK2B     bs1      VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load

* -----------------------------------------------------------------------------
* Divide by 4
* -----------------------------------------------------------------------------
* next CK4 is CK4 xnor CK2, next CK4B its complement
Nmns1    d4       CK2      CK4      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmps1    d4       ck2n     CK4      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmns2    d4       ck2n     ck4n     VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmps2    d4       CK2      ck4n     VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmns3    d4b      CK2      ck4n     VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmps3    d4b      ck2n     ck4n     VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmns4    d4b      ck2n     CK4      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum
Nmps4    d4b      CK2      CK4      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ select, minimum

* master, open while CK is low
Nmnc1    cm1      ckn      d4       VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpc1    cm1      ckp      d4       VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpc2    cm2      cm1      VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND pull-up, drives the slave
Nmqc2    cm2      rstn     VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND pull-up, drives the slave
Nmnc2    cm2      cm1      cx1      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NAND stack, twice the pull-up
Nmoc2    cx1      rstn     VSS      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NAND stack, twice the pull-up
Nmpc3    cx2      cm2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmqc3    cm1      ckn      cx2      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmnc3    cm1      ckp      cx3      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmoc3    cx3      cm2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
* slave, open while CK is high
Nmnc4    cs1      ckp      cm2      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpc4    cs1      ckn      cm2      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpc5    cs2      cs1      cx4      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR stack, doubled to match the pull-down
Nmqc5    cx4      RST      VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR stack, doubled to match the pull-down
Nmnc5    cs2      cs1      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NOR pull-down, minimum
Nmoc5    cs2      RST      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NOR pull-down, minimum
Nmpc6    cx5      cs2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmqc6    cs1      ckp      cx5      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmnc6    cs1      ckn      cx6      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmoc6    cx6      cs2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
* output
Nmnc7    CK4      cs1      VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load
Nmpc7    CK4      cs1      VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load

* master, open while CK is low
Nmnd1    dm1      ckn      d4b      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpd1    dm1      ckp      d4b      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, minimum
Nmpd2    dm2      dm1      dx1      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR stack, twice the pull-down
Nmqd2    dx1      RST      VDD      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NOR stack, twice the pull-down
Nmnd2    dm2      dm1      VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-down, drives the slave
Nmod2    dm2      RST      VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-down, drives the slave
Nmpd3    dx2      dm2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmqd3    dm1      ckn      dx2      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmnd3    dm1      ckp      dx3      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
Nmod3    dx3      dm2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ master keeper, minimum
* slave, open while CK is high
Nmnd4    ds1      ckp      dm2      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpd4    ds1      ckn      dm2      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ slave pass gate, sets clock to output
Nmpd5    ds2      ds1      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NAND pull-up, minimum
Nmqd5    ds2      rstn     VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NAND pull-up, minimum
Nmnd5    ds2      ds1      dx4      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND stack, doubled to match the pull-up
Nmod5    dx4      rstn     VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NAND stack, doubled to match the pull-up
Nmpd6    dx5      ds2      VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmqd6    ds1      ckp      dx5      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmnd6    ds1      ckn      dx6      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
Nmod6    dx6      ds2      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ slave keeper, minimum
* output
Nmnd7    CK4B     ds1      VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load
Nmpd7    CK4B     ds1      VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the pin and the demux load

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cw_ckn       ckn      VSS      {cwire*cscale}
Cw_ckp       ckp      VSS      {cwire*cscale}
Cw_rstn      rstn     VSS      {cwire*cscale}
Cw_ck2n      ck2n     VSS      {cwire*cscale}
Cw_ck4n      ck4n     VSS      {cwire*cscale}
Cw_am1       am1      VSS      {cwire*cscale}
Cw_am2       am2      VSS      {cwire*cscale}
Cw_ax1       ax1      VSS      {cwire*cscale}
Cw_ax2       ax2      VSS      {cwire*cscale}
Cw_ax3       ax3      VSS      {cwire*cscale}
Cw_as1       as1      VSS      {cwire*cscale}
Cw_as2       as2      VSS      {cwire*cscale}
Cw_ax4       ax4      VSS      {cwire*cscale}
Cw_ax5       ax5      VSS      {cwire*cscale}
Cw_ax6       ax6      VSS      {cwire*cscale}
Cw_bm1       bm1      VSS      {cwire*cscale}
Cw_bm2       bm2      VSS      {cwire*cscale}
Cw_bx1       bx1      VSS      {cwire*cscale}
Cw_bx2       bx2      VSS      {cwire*cscale}
Cw_bx3       bx3      VSS      {cwire*cscale}
Cw_bs1       bs1      VSS      {cwire*cscale}
Cw_bs2       bs2      VSS      {cwire*cscale}
Cw_bx4       bx4      VSS      {cwire*cscale}
Cw_bx5       bx5      VSS      {cwire*cscale}
Cw_bx6       bx6      VSS      {cwire*cscale}
Cw_d4        d4       VSS      {cwire*cscale}
Cw_d4b       d4b      VSS      {cwire*cscale}
Cw_cm1       cm1      VSS      {cwire*cscale}
Cw_cm2       cm2      VSS      {cwire*cscale}
Cw_cx1       cx1      VSS      {cwire*cscale}
Cw_cx2       cx2      VSS      {cwire*cscale}
Cw_cx3       cx3      VSS      {cwire*cscale}
Cw_cs1       cs1      VSS      {cwire*cscale}
Cw_cs2       cs2      VSS      {cwire*cscale}
Cw_cx4       cx4      VSS      {cwire*cscale}
Cw_cx5       cx5      VSS      {cwire*cscale}
Cw_cx6       cx6      VSS      {cwire*cscale}
Cw_dm1       dm1      VSS      {cwire*cscale}
Cw_dm2       dm2      VSS      {cwire*cscale}
Cw_dx1       dx1      VSS      {cwire*cscale}
Cw_dx2       dx2      VSS      {cwire*cscale}
Cw_dx3       dx3      VSS      {cwire*cscale}
Cw_ds1       ds1      VSS      {cwire*cscale}
Cw_ds2       ds2      VSS      {cwire*cscale}
Cw_dx4       dx4      VSS      {cwire*cscale}
Cw_dx5       dx5      VSS      {cwire*cscale}
Cw_dx6       dx6      VSS      {cwire*cscale}

.ends divider
