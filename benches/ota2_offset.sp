ota2 input-referred offset

vdd vdd 0 {vdd}
xbias vdd 0 0 vbp vbn vcp vcn vcm vcmi bias
xdut vdd 0 inp inn outp outn cmc vbp vbn vcp vcn ota2

* DC FEEDBACK
* The inputs sit at vcmi and take the differential output back with a gain of 100,
* so the differential input settles at minus the offset.
einp inp vcmi outp outn -50
einn inn vcmi outp outn 50

* COMMON-MODE SENSE
* The sense is bounded to 0.3 V around vbn. Unbounded, the operating point can settle with
* cmc tens of volts away, held there by the gate current of the devices on cmc.
ecmc cmc 0 vol='v(vbn) + 0.3*tanh(333*((v(outp) + v(outn))/2 - v(vcm)))'

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vcm)
op
let cm_error = (v(outp)+v(outn))/2-v(vcm)
if abs(cm_error) < 0.005
  let offset_mv = (v(inn)-v(inp))*1000
  echo "offset_mv = $&offset_mv"
end
.endc
.end
