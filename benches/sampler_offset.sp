LONAR sampler offset bench
* =============================================================================
* sampler_offset.sp    Sampler input offset over 20 mismatch seeds
* =============================================================================
.include corner.inc
.include cells.inc

.param vref_dc = {0.474*vdd}

VDD       vdd        0  {vdd}

VREF      vref_src   0  {vref_dc}
Rvref     vref_src   vref  1k
Cvref     vref       0  1p

VIN       in_src     0  {vref_dc}
Rin       in_src     in    500

VCK       ck_src     0  PULSE(0 {vdd} 90p 20p 20p 200p 400p)
VCKB      ckb_src    0  PULSE({vdd} 0 90p 20p 20p 200p 400p)
Rck       ck_src     ck    50
Rckb      ckb_src    ckb   50

Xsampler  in vref ck ckb q qb vdd 0 sampler
Cq        q          0  1f
Cqb       qb         0  1f

.control

* -----------------------------------------------------------------------------
* Mismatch and search
* -----------------------------------------------------------------------------
* Every transistor of the sampler gets a threshold shift with sigma
* 7.07 mV / sqrt(nfin x nf), so a pair of one-fin devices has 10 mV sigma.
* The list must name every device of the cell. For each seed the input is
* searched over +-200 mV in 11 halvings, with one fresh decision per step
* read from the StrongARM outputs just before CK falls. An offset beyond the
* range is reported at the range limit. IN is driven through 500 Ohm while
* VREF sits on 1 pF, so the kick onto IN at the firing edge is part of the
* offset.

let vref_level = @vref[dc]
let worst = 0
let total = 0
let squares = 0
let seed = 1
while seed le 20
  setseed $&seed
  let shift = sgauss(0) * 7.07m / sqrt(24)
  alter @n.xsampler.ntail[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(16)
  alter @n.xsampler.ninput_in[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(16)
  alter @n.xsampler.ninput_ref[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nlatch_in[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nlatch_ref[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nlatch_in_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nlatch_ref_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nprecharge_in[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nprecharge_ref[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nbuffer_set_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nbuffer_set_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nbuffer_reset_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nbuffer_reset_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nnor_set_pa[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nnor_set_pb[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nnor_set_na[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nnor_set_nb[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nnor_reset_pa[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(4)
  alter @n.xsampler.nnor_reset_pb[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nnor_reset_na[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.nnor_reset_nb[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_q_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_q_pc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_q_nc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_q_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_qb_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_qb_pc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_qb_nc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.npass_qb_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_q_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_q_pc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_q_nc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_q_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_qb_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_qb_pc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_qb_nc[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(1)
  alter @n.xsampler.nkeep_qb_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.ndrive_q_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.ndrive_q_n[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.ndrive_qb_p[delvtrand] = $&shift
  let shift = sgauss(0) * 7.07m / sqrt(2)
  alter @n.xsampler.ndrive_qb_n[delvtrand] = $&shift

  let low = -0.2
  let high = 0.2
  let step = 0
  while step lt 11
    let middle = (low + high) / 2
    let level = vref_level + middle
    alter vin = $&level
    tran 1p 195p
    let decision = v(xsampler.out_ref)[length(time) - 1] - v(xsampler.out_in)[length(time) - 1]
    if decision gt 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end

  let offset = (low + high) / 2
  echo "seed $&seed offset $&offset"
  if abs(offset) gt worst
    let worst = abs(offset)
  end
  let total = total + offset
  let squares = squares + offset * offset
  let seed = seed + 1
end

let mean_offset = total / 20
let sigma = sqrt(squares / 20 - mean_offset * mean_offset)
let offset_mv = worst * 1000
let offset_mean_mv = mean_offset * 1000
let offset_sigma_mv = sigma * 1000
echo "offset_mv       = $&offset_mv"
echo "offset_mean_mv  = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
.endc

.end
