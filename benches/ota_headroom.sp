ota1 and ota2 headroom at vcm and at the settled swing

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias

* OTAS
xota1 vdd vss inp1 inn1 outp1 outn1 cmc1 vbp vbn vcp vcn ota1
xota2 vdd vss inp2 inn2 outp2 outn2 cmc2 vbp vbn vcp vcn ota2

* DC FEEDBACK
* The inputs sit at vcmi and take the differential output error back with a gain of 10.
* level sets the output pairs 90 mV (x1) and 60 mV (x2) per side from vcm, signed. One sweep
* walks it from 0 up to 1 and down to -1, because an operating point solved cold at the full
* swing does not always converge.
vsweep sweep 0 0
elevel level 0 vol='min(v(sweep), 2 - v(sweep))'
einp1 inp1 vcmi vol='-5*(v(outp1) - v(outn1) - 0.18*v(level))'
einn1 inn1 vcmi vol='5*(v(outp1) - v(outn1) - 0.18*v(level))'
einp2 inp2 vcmi vol='-5*(v(outp2) - v(outn2) - 0.12*v(level))'
einn2 inn2 vcmi vol='5*(v(outp2) - v(outn2) - 0.12*v(level))'

* COMMON-MODE SENSE
* Bounded to 0.3 V around vbn, as in the offset bench, to keep cmc off a false solution
* held by the gate current of the devices on cmc.
ecmc1 cmc1 0 vol='v(vbn) + 0.3*tanh(333*((v(outp1) + v(outn1))/2 - v(vcm)))'
ecmc2 cmc2 0 vol='v(vbn) + 0.3*tanh(333*((v(outp2) + v(outn2))/2 - v(vcm)))'

* STARTING GUESS
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(outp2)={vdd/2} v(outn2)={vdd/2} v(cmc1)=0.3 v(cmc2)=0.3
+ v(vbn)=0.3 v(vbp)={vdd - 0.55} v(vcn)=0.65 v(vcp)={vdd - 0.75}

.control
set num_threads=1
set devices = ( xmtail.nsg13_lv_pmos xminp.nsg13_lv_pmos xminn.nsg13_lv_pmos xmsinkn.nsg13_lv_nmos xmsinkp.nsg13_lv_nmos xmtrimn.nsg13_lv_nmos xmtrimp.nsg13_lv_nmos xmncasn.nsg13_lv_nmos xmncasp.nsg13_lv_nmos xmpcasn.nsg13_lv_pmos xmpcasp.nsg13_lv_pmos xmsrcn.nsg13_lv_pmos xmsrcp.nsg13_lv_pmos )
set columns = ( v(level) v(vcm) v(vcmi) v(vbn) v(cmc1) v(cmc2) v(outp1) v(outn1) v(outp2) v(outn2) )
foreach device $devices
  set columns = ( $columns @n.xota1.{$device}[vds] @n.xota1.{$device}[vdss] @n.xota2.{$device}[vds] @n.xota2.{$device}[vdss] )
end
save $columns
set valid = 1
let least1 = 1
let least2 = 1
set worst1 = none
set worst2 = none
let error1 = 1
let error2 = 1
dc vsweep 0 3 0.25

* OPERATING POINT
let error1 = vecmax(max(abs((v(outp1) + v(outn1))/2 - v(vcm)), abs(v(outp1) - v(outn1) - 0.18*v(level))))
let error2 = vecmax(max(abs((v(outp2) + v(outn2))/2 - v(vcm)), abs(v(outp2) - v(outn2) - 0.12*v(level))))
if error1 > 0.005
  let error_mv = error1*1000
  echo "ota1 outputs up to $&error_mv mV off their target"
  set valid = 0
end
if error2 > 0.005
  let error_mv = error2*1000
  echo "ota2 outputs up to $&error_mv mV off their target"
  set valid = 0
end

* MARGINS
* Points 0 to 4 walk outp up to the full swing and points 4 to 12 down to the full swing below.
foreach side 1 -1
  foreach device $devices
    if $side = 1
      let margin = vecmin(abs(@n.xota1.{$device}[vds][0,4]) - abs(@n.xota1.{$device}[vdss][0,4]))
    else
      let margin = vecmin(abs(@n.xota1.{$device}[vds][4,12]) - abs(@n.xota1.{$device}[vdss][4,12]))
    end
    if margin < least1
      let least1 = margin
      set worst1 = "xota1.$device in sweep $side"
    end
    if $side = 1
      let margin = vecmin(abs(@n.xota2.{$device}[vds][0,4]) - abs(@n.xota2.{$device}[vdss][0,4]))
    else
      let margin = vecmin(abs(@n.xota2.{$device}[vds][4,12]) - abs(@n.xota2.{$device}[vdss][4,12]))
    end
    if margin < least2
      let least2 = margin
      set worst2 = "xota2.$device in sweep $side"
    end
  end
end
let vcmi_level = v(vcmi)[0]

* CMC AT VCM
* The switched-capacitor CMFB holds cmc - vbn at the output common-mode error, so this
* offset is where the outputs will sit from vcm.
let cmc1_offset = v(cmc1)[0] - v(vbn)[0]
let cmc2_offset = v(cmc2)[0] - v(vbn)[0]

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
  let ota1_cm_offset_mv = cmc1_offset*1000
  let ota2_cm_offset_mv = cmc2_offset*1000
  echo "ota1_cm_offset_mv = $&ota1_cm_offset_mv"
  echo "ota2_cm_offset_mv = $&ota2_cm_offset_mv"
end
.endc
.end
