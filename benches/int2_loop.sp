int2 loop margins, phase-1 hold and phase-2 integrate

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias

* INPUT PINS
* In operation x1 drives these pins. A copy of vcm stands in, through 100 Ohm for the int1 output.
einput insrc 0 vcm 0 1
rinp insrc inp 100
rinn insrc inn 100

* PHASES
* The deck starts in phase 2 and the control section swaps the levels for phase 1.
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1d ph1d 0 0
vph1db ph1db 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vph2d ph2d 0 {vdd}
vph2db ph2db 0 0

* INTEGRATOR 2
xota vdd vss otap otan outp outn otacm vbp vbn vcp vcn ota2
xsc vdd vss inp inn vcmi vcm vbn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vss vdd vgp vgn outp outn cmc int2_sc

* LOOP PROBES
* Tian's two runs: the series sources inject a voltage, the shunt sources a current.
vprobep otap vgp dc 0 ac 0
vproben otan vgn dc 0 ac 0
iprobep 0 vgp dc 0 ac 0
iproben 0 vgn dc 0 ac 0
vprobec otacm cmc dc 0 ac 0
iprobec 0 cmc dc 0 ac 0

* DC PATHS
* A capacitor network leaves the virtual grounds and cmc without a DC level. Each Ci2 gets
* 1 GOhm in series with its working voltage vcm - vcmi, and cmc gets 1 GOhm from a
* common-mode sense, so the operating point is the one the integrator runs at.
* The common-mode term in the shunt sources holds the virtual grounds at vcmi, as Cs2 does
* once a cycle in operation. Without it the switch leakage would lift them by volts through
* 1 GOhm.
eshuntp shuntp vgn vol='v(vcm) - v(vcmi) + 1e4*((v(vgp) + v(vgn))/2 - v(vcmi))'
rshuntp outp shuntp 1g
eshuntn shuntn vgp vol='v(vcm) - v(vcmi) + 1e4*((v(vgp) + v(vgn))/2 - v(vcmi))'
rshuntn outn shuntn 1g
esense sense 0 vol='v(vbn) + 100*((v(outp) + v(outn))/2 - v(vcm))'
rsense sense cmc 1g

.control
set num_threads=1
set devices = ( xmtail.nsg13_lv_pmos xminp.nsg13_lv_pmos xminn.nsg13_lv_pmos xmsinkn.nsg13_lv_nmos xmsinkp.nsg13_lv_nmos xmtrimn.nsg13_lv_nmos xmtrimp.nsg13_lv_nmos xmncasn.nsg13_lv_nmos xmncasp.nsg13_lv_nmos xmpcasn.nsg13_lv_pmos xmpcasp.nsg13_lv_pmos xmsrcn.nsg13_lv_pmos xmsrcp.nsg13_lv_pmos )
set valid = 1

op
let supply = v(vdd)
set level = $&supply

foreach config 1 2

  * SWITCH LEVELS
  if $config = 1
    alter vph1 dc = $level
    alter vph1b dc = 0
    alter vph1d dc = $level
    alter vph1db dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $level
    alter vph2d dc = 0
    alter vph2db dc = $level
  else
    alter vph1 dc = 0
    alter vph1b dc = $level
    alter vph1d dc = 0
    alter vph1db dc = $level
    alter vph2 dc = $level
    alter vph2b dc = 0
    alter vph2d dc = $level
    alter vph2db dc = 0
  end

  * OPERATING POINT
  op
  let output_error = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
  let ground_error = max(abs(v(vgp) - v(vcmi)), abs(v(vgn) - v(vcmi)))
  if output_error > 0.005
    let error_mv = output_error*1000
    echo "phase $config: an output sits $&error_mv mV from vcm"
    set valid = 0
  end
  if ground_error > 0.005
    let error_mv = ground_error*1000
    echo "phase $config: a virtual ground sits $&error_mv mV from vcmi"
    set valid = 0
  end
  foreach device $devices
    let margin = abs(@n.xota.{$device}[vds]) - abs(@n.xota.{$device}[vdss])
    if margin < 0.05
      let margin_mv = margin*1000
      echo "phase $config: xota.$device has only $&margin_mv mV over vdsat"
      set valid = 0
    end
  end

  * DIFFERENTIAL LOOP
  alter vprobep acmag = 1
  alter vproben acmag = -1
  ac dec 40 10k 1g
  set voltage_run = $curplot
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = -1
  ac dec 40 10k 1g
  alter iprobep acmag = 0
  alter iproben acmag = 0
  let tv = -({$voltage_run}.v(vgp) - {$voltage_run}.v(vgn))/({$voltage_run}.v(otap) - {$voltage_run}.v(otan))
  let iy = (i(vproben) - i(vprobep))/2
  let ti = (1 - iy)/iy
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossing = -1
  meas ac crossing when loop_db=0 fall=1 >> measures.log
  if crossing < 0
    echo "phase $config: the differential loop gain never crosses 0 dB"
    set valid = 0
  else
    meas ac crossing_phase find loop_phase at=crossing >> measures.log
    let margin = 180 + crossing_phase
    let crossing_mhz = crossing/1e6
    echo "phase $config: differential crossing $&crossing_mhz MHz, margin $&margin deg"
    set dm_$config = $&margin
  end

  * COMMON-MODE LOOP
  alter vprobec acmag = 1
  ac dec 40 10k 1g
  set voltage_run = $curplot
  alter vprobec acmag = 0
  alter iprobec acmag = 1
  ac dec 40 10k 1g
  alter iprobec acmag = 0
  let tv = -{$voltage_run}.v(cmc)/{$voltage_run}.v(otacm)
  let iy = -i(vprobec)
  let ti = (1 - iy)/iy
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossing = -1
  meas ac crossing when loop_db=0 fall=1 >> measures.log
  if crossing < 0
    echo "phase $config: the common-mode loop gain never crosses 0 dB"
    set valid = 0
  else
    meas ac crossing_phase find loop_phase at=crossing >> measures.log
    let margin = 180 + crossing_phase
    let crossing_mhz = crossing/1e6
    echo "phase $config: common-mode crossing $&crossing_mhz MHz, margin $&margin deg"
    set cm_$config = $&margin
  end
end

* FIGURES
* The lower margin of the two configurations is the figure.
if $valid = 1
  let first = $dm_1
  let second = $dm_2
  let phase_margin_deg = (first + second - abs(first - second))/2
  let first = $cm_1
  let second = $cm_2
  let cm_phase_margin_deg = (first + second - abs(first - second))/2
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
end
.endc
.end
