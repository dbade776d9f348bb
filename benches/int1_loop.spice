
* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias

* PINS
vinput insrc 0 {vdd/2}
rinp insrc inp 1k
rinn insrc inn 1k
vrefp refpsrc 0 {vdd/2 + 0.3}
vrefn refnsrc 0 {vdd/2 - 0.3}
rrefp refpsrc refp 50
rrefn refnsrc refn 50
crefp refp 0 10n
crefn refn 0 10n
vbit d 0 0
vbitb db 0 {vdd}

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

* INTEGRATOR 1
* The cell's OTA gates are cut from the virtual grounds and cmc, so the probes sit between
* the drawn wiring and the gates.
.include int1_probed.spice
xint1 vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db outp outn vgp vgn cmc otap otan otacm int1_probed

* LOOP PROBES
* Tian's two runs: the series sources inject a voltage, the shunt sources a current.
vprobep otap vgp dc 0 ac 0
vproben otan vgn dc 0 ac 0
iprobep 0 vgp dc 0 ac 0
iproben 0 vgn dc 0 ac 0
vprobec otacm cmc dc 0 ac 0
iprobec 0 cmc dc 0 ac 0

* DC PATHS
.include benches/int1_dc_paths.spice

* NEXT STAGE
* Integrator 2 and the summer load x1 as in the modulator, with the comparator held in reset.
* Integrator 2 gets the same DC paths as integrator 1, so its OTA sits at its working point,
* and the summer's floating top node gets 1 GOhm to vcm, without which .op settled with x1
* 160 mV off vcm in the phase-1 configuration.
.include cells/int2.spice
xint2 vdd vss outp outn vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vss vdd x2p x2n int2
eshunt2p shunt2p xint2.vgn vol='v(vcm) - v(vcmi) + 1e4*((v(xint2.vgp) + v(xint2.vgn))/2 - v(vcmi))'
rshunt2p x2p shunt2p 1g noisy=0
eshunt2n shunt2n xint2.vgp vol='v(vcm) - v(vcmi) + 1e4*((v(xint2.vgp) + v(xint2.vgn))/2 - v(vcmi))'
rshunt2n x2n shunt2n 1g noisy=0
esense2 sense2 0 vol='v(vbn) + 100*((v(x2p) + v(x2n))/2 - v(vcm))'
rsense2 sense2 xint2.cmc 1g noisy=0
xsummer vdd vss inp inn outp outn x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer
vphc phc 0 0
xcomparator vdd vss yp yn phc phc d_comparator db_comparator comparator
ryp yp vcm 1g noisy=0
ryn yn vcm 1g noisy=0

.control
set num_threads=1
set devices = ( {devices} )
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
    let margin = abs(@n.xint1.{$device}[vds]) - abs(@n.xint1.{$device}[vdss])
    if margin < 0.05
      let margin_mv = margin*1000
      echo "phase $config: xint1.$device has only $&margin_mv mV over vdsat"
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
