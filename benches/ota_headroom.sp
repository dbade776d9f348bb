ota1 and ota2 headroom at vcm and at the settled swing

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vbp vbn vcp vcn vcm vcmi bias

* OTAS
xota1 vdd vss inp1 inn1 outp1 outn1 cmc1 vbp vbn vcp vcn ota1
xota2 vdd vss inp2 inn2 outp2 outn2 cmc2 vbp vbn vcp vcn ota2

* DC FEEDBACK
* The inputs sit at vcmi and take the differential output error back with a gain of 100.
* level sets the output pairs 90 mV (x1) and 60 mV (x2) per side from vcm, signed.
vlevel level 0 0
einp1 inp1 vcmi vol='-50*(v(outp1) - v(outn1) - 0.18*v(level))'
einn1 inn1 vcmi vol='50*(v(outp1) - v(outn1) - 0.18*v(level))'
einp2 inp2 vcmi vol='-50*(v(outp2) - v(outn2) - 0.12*v(level))'
einn2 inn2 vcmi vol='50*(v(outp2) - v(outn2) - 0.12*v(level))'

* COMMON-MODE SENSE
* Bounded to 0.3 V around vbn, as in the offset bench, to keep cmc off a false solution
* held by the gate current of the devices on cmc.
ecmc1 cmc1 0 vol='v(vbn) + 0.3*tanh(333*((v(outp1) + v(outn1))/2 - v(vcm)))'
ecmc2 cmc2 0 vol='v(vbn) + 0.3*tanh(333*((v(outp2) + v(outn2))/2 - v(vcm)))'

* STARTING GUESS
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(outp2)={vdd/2} v(outn2)={vdd/2}

.control
set num_threads=1
set devices = ( xmtail.nsg13_lv_pmos xminp.nsg13_lv_pmos xminn.nsg13_lv_pmos xmsinkn.nsg13_lv_nmos xmsinkp.nsg13_lv_nmos xmtrimn.nsg13_lv_nmos xmtrimp.nsg13_lv_nmos xmncasn.nsg13_lv_nmos xmncasp.nsg13_lv_nmos xmpcasn.nsg13_lv_pmos xmpcasp.nsg13_lv_pmos xmsrcn.nsg13_lv_pmos xmsrcp.nsg13_lv_pmos )
set columns = ( v(level) v(vcm) v(vcmi) v(outp1) v(outn1) v(outp2) v(outn2) )
foreach device $devices
  set columns = ( $columns @n.xota1.{$device}[vds] @n.xota1.{$device}[vdss] @n.xota2.{$device}[vds] @n.xota2.{$device}[vdss] )
end
save $columns
set valid = 1
let least1 = 1
let least2 = 1
set worst1 = none
set worst2 = none

* SWEEPS FROM VCM
* Each sweep starts from the operating point at vcm and walks the outputs out to the settled
* swing, because a cold start at the full swing does not always converge.
foreach direction 1 -1
  let step = 0.25*$direction
  let error1 = 1
  let error2 = 1
  dc vlevel 0 $direction $&step

  * OPERATING POINT
  let error1 = vecmax(max(abs((v(outp1) + v(outn1))/2 - v(vcm)), abs(v(outp1) - v(outn1) - 0.18*v(level))))
  let error2 = vecmax(max(abs((v(outp2) + v(outn2))/2 - v(vcm)), abs(v(outp2) - v(outn2) - 0.12*v(level))))
  if error1 > 0.005
    let error_mv = error1*1000
    echo "ota1 outputs up to $&error_mv mV off their target in sweep $direction"
    set valid = 0
  end
  if error2 > 0.005
    let error_mv = error2*1000
    echo "ota2 outputs up to $&error_mv mV off their target in sweep $direction"
    set valid = 0
  end

  * MARGINS
  foreach device $devices
    let margin = vecmin(abs(@n.xota1.{$device}[vds]) - abs(@n.xota1.{$device}[vdss]))
    if margin < least1
      let least1 = margin
      set worst1 = "xota1.$device in sweep $direction"
    end
    let margin = vecmin(abs(@n.xota2.{$device}[vds]) - abs(@n.xota2.{$device}[vdss]))
    if margin < least2
      let least2 = margin
      set worst2 = "xota2.$device in sweep $direction"
    end
  end
  let vcmi_level = v(vcmi)[0]
end

* FIGURES
echo "least margin of ota1 at $worst1"
echo "least margin of ota2 at $worst2"
if $valid = 1
  let ota1_margin_mv = least1*1000
  let ota2_margin_mv = least2*1000
  let vcmi_mv = vcmi_level*1000
  echo "ota1_margin_mv = $&ota1_margin_mv"
  echo "ota2_margin_mv = $&ota2_margin_mv"
  echo "vcmi_mv = $&vcmi_mv"
end
.endc
.end
