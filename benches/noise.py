import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402
from moiremodulator.kit import ROOT  # noqa: E402

BOLTZMANN = 1.380649e-23
OSR = 512
BAND = 1e3
CAP_AREA = 1.5e-15  # F/um^2 of cap_cmim at the typical corner
CAP_PERIMETER = 40e-18  # F/um
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

OTA_DEVICES = ["xmtail.nsg13_lv_pmos", "xminp.nsg13_lv_pmos", "xminn.nsg13_lv_pmos",
               "xmsinkn.nsg13_lv_nmos", "xmsinkp.nsg13_lv_nmos", "xmtrimn.nsg13_lv_nmos",
               "xmtrimp.nsg13_lv_nmos", "xmncasn.nsg13_lv_nmos",
               "xmncasp.nsg13_lv_nmos", "xmpcasn.nsg13_lv_pmos", "xmpcasp.nsg13_lv_pmos",
               "xmsrcn.nsg13_lv_pmos", "xmsrcp.nsg13_lv_pmos"]


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def sampling_capacitance(netlist, cap_corner):
    """Cs1 of one side, from the int1_sc units named xcsp*, in farads."""
    body = subcircuit(netlist, "int1_sc")
    total = 0.0
    units = 0
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 4 or not fields[0].lower().startswith("xcsp") or fields[3] != "cap_cmim":
            continue
        size = dict(field.split("=") for field in fields[4:])
        width = float(size["w"].rstrip("u"))
        length = float(size["l"].rstrip("u"))
        total += CAP_AREA * cap_corner * width * length + CAP_PERIMETER * 2 * (width + length)
        units += 1
    if units == 0:
        raise ValueError("no Cs1 unit (xcsp*) found in int1_sc")
    return total, units


def deck_body(vdd):
    checks = "\n".join(
        f"let margin = abs(@n.xota.{device}[vds]) - abs(@n.xota.{device}[vdss])\n"
        f"if margin < 0.05\n  echo \"xota.{device} is below 50 mV of saturation margin\"\n  set valid = 0\nend"
        for device in OTA_DEVICES)
    return f"""
* SUPPLY AND PINS
vsupply vdd 0 {{vdd}}
vground vss 0 0
xbias vdd vss vbp vbn vcp vcn vcm vcmi bias
vinput insrc 0 {{vdd/2}} ac 1
rinp insrc inp 1k
rinn insrc inn 1k
vrefp refpsrc 0 {{vdd/2 + 0.3}}
vrefn refnsrc 0 {{vdd/2 - 0.3}}
rrefp refpsrc refp 50
rrefn refnsrc refn 50
crefp refp 0 10n
crefn refn 0 10n
vbit d 0 0
vbitb db 0 {{vdd}}

* PHASE-2 SWITCH LEVELS
vph1 ph1 0 0
vph1b ph1b 0 {{vdd}}
vph1d ph1d 0 0
vph1db ph1db 0 {{vdd}}
vph2 ph2 0 {{vdd}}
vph2b ph2b 0 0
vph2d ph2d 0 {{vdd}}
vph2db ph2db 0 0

* INTEGRATOR 1
xota vdd vss vgp vgn outp outn cmc vbp vbn vcp vcn ota1
xsc vdd vss inp inn refp refn d db vcmi vcm vbn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vgp vgn outp outn cmc int1_sc

* DC PATHS
.include {ROOT / 'benches' / 'int1_dc_paths.spice'}

.control
set num_threads=1
set valid = 1
op
let output_error = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
let ground_error = max(abs(v(vgp) - v(vcmi)), abs(v(vgn) - v(vcmi)))
if output_error > 0.005
  let error_mv = output_error*1000
  echo "an output sits $&error_mv mV from vcm"
  set valid = 0
end
if ground_error > 0.005
  let error_mv = ground_error*1000
  echo "a virtual ground sits $&error_mv mV from vcmi"
  set valid = 0
end
{checks}
if $valid = 1
  noise v(vgp,vgn) vinput dec 20 1 1g
  setplot noise1
  wrdata noise_spectrum.txt onoise_spectrum
  echo "operating point holds"
end
.endc
"""


def main():
    context = Context()
    cap_corner = CAP_CORNER[os.environ.get("SIGNOFF_CAP", "typ")]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    log = context.run("noise", "integrator 1 noise in phase 2", deck_body(context.vdd))
    if "operating point holds" not in log:
        raise SystemExit("noise: the operating point does not hold, no figure")

    data = measure.read_wrdata(context.folder / "noise_spectrum.txt", ["spectrum"])
    frequency, density = data["time"], data["spectrum"] ** 2
    in_band = frequency <= BAND
    direct = np.trapezoid(density[in_band], frequency[in_band])
    folded = np.trapezoid(density[~in_band], frequency[~in_band]) / OSR
    ota = math.sqrt(direct + folded)

    capacitance, units = sampling_capacitance(context.netlist.read_text(), cap_corner)
    ktc = math.sqrt(4 * BOLTZMANN * temperature / (capacitance * OSR))
    total = math.sqrt(ktc ** 2 + ota ** 2)

    print(measure.figure_line("ktc_uvrms", ktc * 1e6))
    print(measure.figure_line("ota_flicker_band_uvrms", math.sqrt(direct) * 1e6))
    print(measure.figure_line("ota_sampled_uvrms", math.sqrt(folded) * 1e6))
    print(measure.figure_line("cs1_units", units))
    print(measure.figure_line("inband_uvrms", total * 1e6))


if __name__ == "__main__":
    main()
