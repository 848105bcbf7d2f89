* Bectil model fit, block benches
* Included after the corner header and the block netlists by bectil.model_bench.

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias dc 1u ac 1
Rref vdd ibias 1G

* bias chain as in the DAC
XMIRROR ibias vpb vpc 0 input_mirror
XBIAS vdd vpb vpc cascode_bias

* probe unit on the bias chain, switch on into the full-scale output, 3.15 uA
* into 100 kOhm
* Sizes are the array's and the steering's unit. Vpg carries the source
* device's gate current.
Vpg vpb pg 0
XPS ps pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XPC pa vpc ps vdd sg13_lv_pmos w=1.5u l=1u ng=1
XPW pout 0 pa vdd sg13_lv_pmos w=1u l=0.5u ng=1
Rpsense pout pfix 1k noisy=0
Vpout pfix 0 0.315

* unit cell on noiseless gate voltages, drain forced
Vub ub 0 dc 0.6 ac 1
Vuc uc 0 0.4
XUS us ub vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XUC ua uc us vdd sg13_lv_pmos w=1.5u l=1u ng=1
Rusense ua ufix 1k noisy=0
Vua ufix ustep 0.5
Vustep ustep 0 0

* the same unit with its source off, for the drain node's leakage
XOS os vdd vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XOC oa uc os vdd sg13_lv_pmos w=1.5u l=1u ng=1
Rosense oa ofix 1k noisy=0
Voa ofix ustep 0.5

* second input mirror with its outputs forced, for the ratio fit
Imref vdd mibias 1u
Rmref vdd mibias 1G
XMFIT mibias mvpb mvpc 0 input_mirror
Vmb mvpb mstep 0.7
Vmstep mstep 0 0
Vmc mvpc 0 0.4

.control
set numdgt = 12

* operating point of the bias chain and the probe
op
let fit_vdd = v(vdd)
let fit_v_diode = v(ibias)
let fit_v_pb = v(vpb)
let fit_v_pc = v(vpc)
let fit_v_a = v(pa)
* gate current of one unit's source device, out of its gate into VPB
let fit_gate_current = -i(vpg)
print fit_vdd fit_v_diode fit_v_pb fit_v_pc fit_v_a fit_gate_current
let vpb = v(vpb)
let vpc = v(vpc)
let va = v(pa)

* unit cell at the probe's operating point
alter vub dc = $&vpb
alter vuc dc = $&vpc
alter vua dc = $&va
alter voa dc = $&va
op
let fit_unit_current = abs(i(vua))
let fit_gm_c = @n.xuc.nsg13_lv_pmos[gm]
let fit_gmb_c = @n.xuc.nsg13_lv_pmos[gmb]
let fit_gds_c = @n.xuc.nsg13_lv_pmos[gds]
let fit_gds_s = @n.xus.nsg13_lv_pmos[gds]
let fit_gm_s = @n.xus.nsg13_lv_pmos[gm]
print fit_unit_current fit_gm_c fit_gmb_c fit_gds_c fit_gds_s fit_gm_s

* forced-voltage sweep of the same unit, 20 mV either side
dc vustep -0.02 0.02 0.04
if length(i(vua)) = 2
  let fit_r_sweep = 0.04 / abs(i(vua)[0] - i(vua)[1])
  let fit_g_leak = abs(i(voa)[0] - i(voa)[1]) / 0.04
  print fit_r_sweep fit_g_leak
else
  echo "error: the unit sweep did not reach both points"
end

* mirror output at two voltages about VPB
alter vmb dc = $&vpb
dc vmstep -0.1 0.1 0.2
if length(i(vmb)) = 2
  let mirror_v_in_a = v(mibias)[0]
  let mirror_v_in_b = v(mibias)[1]
  let mirror_v_a = v(mvpb)[0]
  let mirror_v_b = v(mvpb)[1]
  let mirror_i_a = abs(i(vmb)[0])
  let mirror_i_b = abs(i(vmb)[1])
  print mirror_v_in_a mirror_v_in_b mirror_v_a mirror_v_b mirror_i_a mirror_i_b
else
  echo "error: the mirror sweep did not reach both points"
end

* noise of the probe with the bias chain, then of the unit alone
* Each noise run leaves its integrated plot current, so step back to its spectrum.
noise v(pout,pfix) iref dec 10 100 10k
setplot previous
let distance = abs(frequency - 1k)
let index = vector(length(frequency))
let at = vecmax((distance eq vecmin(distance)) * index)
let fit_noise_probe = real(onoise_spectrum[at]) / 1k
let fit_noise_hertz = real(frequency[at])
print fit_noise_probe fit_noise_hertz
noise v(ua,ufix) vub dec 10 100 10k
setplot previous
let distance = abs(frequency - 1k)
let index = vector(length(frequency))
let at = vecmax((distance eq vecmin(distance)) * index)
let fit_noise_unit = real(onoise_spectrum[at]) / 1k
print fit_noise_unit
.endc
