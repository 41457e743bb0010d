leotrim OTA loop gain in the integrator, Tian probe at the summing node
.include env.inc
.include ../ip/network.spice
.include ../ip/comparator.spice

Vsup vsup 0 {vdd}
Vvin vin_source 0 0.9
Rvin vin_source vin 1k

Xota vdd 0 ibias ref06 ref09 vg_ota out trim4 trim3 trim2 trim1 trim0 leotrim_ota

* switched-capacitor network held in one phase: phase 2 has S2 on ref13 (D high) and S4 on,
* phase 1 has S1 and S3 on
.param phase2=1
Vp1 p1 0 {vdd*(1-phase2)}
Vp1b p1b 0 {vdd*phase2}
Vp2 p2 0 {vdd*phase2}
Vp2b p2b 0 {vdd*(1-phase2)}
Vd d 0 {vdd}
Vdb db 0 0
Vs s 0 0
Vsb sb 0 {vdd}
Xnet vdd 0 vin ref05 ref06 ref13 p1 p1b p2 p2b p1 p1b p2 s sb d db vg out leotrim_network

* comparator on out, resetting (clk low)
Vclk clk_source 0 0
Rclk clk_source clk 50
Xcmp vdd 0 out ref09 clk q qb leotrim_comparator

* DC bias: out = vg + 0.3 V through a large inductor, open at the crossover
Lfb out feedback 1meg
Vfb feedback vg 0.3

* Tian probe between the network and the OTA's inverting input
* One AC run injects the voltage and a second the current. The return ratio follows Tian et
* al., "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.
Vprobe vg_ota vg dc 0 ac 1
Iprobe 0 vg_ota dc 0 ac 0

.control
save vg_ota vprobe#branch

* phase 2, then phase 1
foreach phase 2 1
  if $phase = 1
    alterparam phase2=0
    reset
  end

  ac dec 50 10k 1g
  let vx1 = v(vg_ota)
  let ix1 = i(vprobe)
  set voltage_run = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 10k 1g
  let vx2 = v(vg_ota)
  let ix2 = i(vprobe)
  let vx1 = {$voltage_run}.vx1
  let ix1 = {$voltage_run}.ix1

  * loop gain T, phase margin at |T| = 1
  let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover_phi{$phase}_hz when loop_mag=1 cross=last
  meas ac phase_phi{$phase}_deg find loop_phase at=crossover_phi{$phase}_hz
  let pm_phi{$phase}_deg = 180 + phase_phi{$phase}_deg
  let ugf_phi{$phase}_mhz = crossover_phi{$phase}_hz/1e6
  print pm_phi{$phase}_deg ugf_phi{$phase}_mhz
  let margin = pm_phi{$phase}_deg
  set margin_phi{$phase} = "$&margin"
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
end

let pm_deg = $margin_phi1
if $margin_phi2 < $margin_phi1
  let pm_deg = $margin_phi2
end
print pm_deg
.endc
.end
