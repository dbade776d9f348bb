import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from moiremodulator import measure
from moiremodulator.kit import ROOT

BOLTZMANN = 1.380649e-23
OSR = 512
BAND = 1e3
CAP_AREA = 1.5e-15  # F/um^2 of cap_cmim at the typical corner
CAP_PERIMETER = 40e-18  # F/um
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
LEAST_MARGIN = 0.05  # V over Vdsat that counts as saturated
LEAD = 2e-9

OTA_DEVICES = ["xmtail.nsg13_lv_pmos", "xminp.nsg13_lv_pmos", "xminn.nsg13_lv_pmos",
               "xmsinkn.nsg13_lv_nmos", "xmsinkp.nsg13_lv_nmos", "xmtrimn.nsg13_lv_nmos",
               "xmtrimp.nsg13_lv_nmos", "xmncasn.nsg13_lv_nmos",
               "xmncasp.nsg13_lv_nmos", "xmpcasn.nsg13_lv_pmos", "xmpcasp.nsg13_lv_pmos",
               "xmsrcn.nsg13_lv_pmos", "xmsrcp.nsg13_lv_pmos"]


# DECKS

def deck_circuit(path, keep_includes=()):
    """The circuit of a bench deck: no title, control section, .end or cell includes.

    signoff's netlist brings the cells, so only the includes named in keep_includes stay.
    """
    lines = (ROOT / path).read_text().splitlines()[1:]
    kept, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if not control and word != ".end":
            include = re.match(r"\.include\s+(\S+)", word)
            if not include or include.group(1) in keep_includes:
                kept.append(line)
        if word.startswith(".endc"):
            control = False
    return "\n".join(kept) + "\n"


def run_all(context, runs):
    """Run (name, title, body) decks side by side, one ngspice process each; logs by name."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(context.run, name, title, body) for name, title, body in runs}
        return {name: future.result() for name, future in futures.items()}


# OTA GAIN AND SWING

def ota_dc_deck():
    columns = ["v(level)"]
    for ota in ("xota1", "xota2"):
        columns += [f"v({ota}_outp)", f"v({ota}_outn)", f"v({ota}_inp)", f"v({ota}_inn)"]
        columns += [f"@n.{ota}.{device}[{term}]" for device in OTA_DEVICES for term in ("vds", "vdss")]
    saved = " ".join(columns)
    return f"""
* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
vground vss 0 0
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias

* OTAS
xota1 vdd vss xota1_inp xota1_inn xota1_outp xota1_outn xota1_cmc vbp vbn vcp vcn ota1
xota2 vdd vss xota2_inp xota2_inn xota2_outp xota2_outn xota2_cmc vbp vbn vcp vcn ota2

* DC FEEDBACK
* The inputs take the error of the differential output against its target back with a gain
* of 10, bounded to 0.2 V so that a clipped output does not drive the gates off the rails.
* The target is 0.8 V times level. The AC sources measure the open-loop gain at the gates.
vsweep level 0 0
.param target = 0.8
einp1 xota1_fp vcmi vol='-0.2*tanh(25*(v(xota1_outp) - v(xota1_outn) - target*v(level)))'
einn1 xota1_fn vcmi vol='0.2*tanh(25*(v(xota1_outp) - v(xota1_outn) - target*v(level)))'
vacp1 xota1_inp xota1_fp dc 0 ac 0.5
vacn1 xota1_inn xota1_fn dc 0 ac -0.5
einp2 xota2_fp vcmi vol='-0.2*tanh(25*(v(xota2_outp) - v(xota2_outn) - target*v(level)))'
einn2 xota2_fn vcmi vol='0.2*tanh(25*(v(xota2_outp) - v(xota2_outn) - target*v(level)))'
vacp2 xota2_inp xota2_fp dc 0 ac 0.5
vacn2 xota2_inn xota2_fn dc 0 ac -0.5

* COMMON-MODE SENSE
ecmc1 xota1_cmc 0 vol='v(vbn) + 0.3*tanh(333*((v(xota1_outp) + v(xota1_outn))/2 - v(vcm)))'
ecmc2 xota2_cmc 0 vol='v(vbn) + 0.3*tanh(333*((v(xota2_outp) + v(xota2_outn))/2 - v(vcm)))'

.nodeset v(xota1_outp)={{vdd/2}} v(xota1_outn)={{vdd/2}} v(xota2_outp)={{vdd/2}} v(xota2_outn)={{vdd/2}}
+ v(xota1_cmc)=0.3 v(xota2_cmc)=0.3 v(vbn)=0.3 v(vbp)={{vdd - 0.55}} v(vcn)=0.65 v(vcp)={{vdd - 0.75}}

.control
set num_threads=1
save {saved}
op
ac lin 1 10 10
let gain1 = mag((v(xota1_outp) - v(xota1_outn))/(v(xota1_inp) - v(xota1_inn)))
let gain2 = mag((v(xota2_outp) - v(xota2_outn))/(v(xota2_inp) - v(xota2_inn)))
echo "ota1_gain = $&gain1"
echo "ota2_gain = $&gain2"
dc vsweep 0 1 0.01
wrdata ota_dc_up.txt {saved}
dc vsweep 0 -1 -0.01
wrdata ota_dc_down.txt {saved}
.endc
"""


def ota_margins(trace, ota):
    """Differential output and least margin over the OTA's devices, point by point."""
    output = trace[f"{ota}_outp"] - trace[f"{ota}_outn"]
    margins = [np.abs(trace[f"{ota}.{device}.vds"]) - np.abs(trace[f"{ota}.{device}.vdss"])
               for device in OTA_DEVICES]
    return output, np.min(margins, axis=0)


def ota_dc_names():
    names = ["level"]
    for ota in ("xota1", "xota2"):
        names += [f"{ota}_outp", f"{ota}_outn", f"{ota}_inp", f"{ota}_inn"]
        names += [f"{ota}.{device}.{term}" for device in OTA_DEVICES for term in ("vds", "vdss")]
    return names


def ota_dc_figures(folder, log):
    """{ota1, ota2: {gain, swing}}: DC gain in V/V, differential swing at 50 mV of margin in V."""
    figures = {}
    sweeps = [measure.read_wrdata(folder / f"ota_dc_{side}.txt", ota_dc_names()) for side in ("up", "down")]
    for number, ota in ((1, "xota1"), (2, "xota2")):
        match = re.search(rf"^ota{number}_gain = (\S+)$", log, re.M)
        if not match:
            raise ValueError(f"no DC gain of ota{number} in the log")
        swings = []
        for trace in sweeps:
            output, margin = ota_margins(trace, ota)
            swing = measure.swing_at_margin(output, margin, LEAST_MARGIN)
            if swing is None:
                raise ValueError(f"ota{number} keeps 50 mV of margin over the whole sweep; widen it")
            swings.append(swing)
        figures[f"ota{number}"] = {"gain": float(match.group(1)), "swing": min(swings)}
    return figures


# INTEGRATOR STEPS

def step_deck(integrator):
    """int1: the int1_step bench's circuit; int2: a 0.1 V step of x2 from a 0.4 V step of x1."""
    if integrator == "int1":
        circuit = deck_circuit("benches/int1_step.sp", keep_includes=("cells/int2.spice",))
        waves = "v(x1p) v(x1n) v(ph1) v(ph2) v(ph2d)"
    else:
        circuit = ".include cells/int2.spice\n" + (ROOT / "benches" / "int2_step.spice").read_text()
        waves = "v(x2p) v(x2n) v(ph1) v(ph2) v(ph2d)"
    return circuit + f"""
.control
set num_threads=1
save {waves}
run
wrdata {integrator}_step.txt {waves}
.endc
"""


def first_after(edges, time, what):
    later = edges[edges > time]
    if len(later) == 0:
        raise ValueError(f"no {what} after {time * 1e9:.1f} ns")
    return float(later[0])


def step_edges(trace, vdd):
    """ph2d rising that starts the step, the end of its phase 2, and the ph1 fall that samples it.

    The DAC window latch switches the references before ph2d reaches mid-supply, so the edge is
    looked for from LEAD into the trace.
    """
    time = trace["time"]
    edge = first_after(measure.crossings(time, trace["ph2d"], vdd / 2, rising=True), time[0] + LEAD, "ph2d rise")
    phase2_end = first_after(measure.crossings(time, trace["ph2"], vdd / 2, rising=False), edge, "ph2 fall")
    sample = first_after(measure.crossings(time, trace["ph1"], vdd / 2, rising=False), phase2_end, "ph1 fall")
    return edge, phase2_end, sample


def step_figures(folder, integrator, vdd):
    """{slew (V/s), tau (s), window (s), step (V)} of one integrator's step."""
    trace = measure.read_wrdata(folder / f"{integrator}_step.txt", ["outp", "outn", "ph1", "ph2", "ph2d"])
    time = trace["time"]
    output = trace["outp"] - trace["outn"]
    edge, phase2_end, sample = step_edges(trace, vdd)
    slew, tau, _, step = measure.step_dynamics(time, output, edge - LEAD, phase2_end - LEAD, sample - LEAD)
    return {"slew": slew, "tau": tau, "window": phase2_end - edge, "step": step}


# OTA1 NOISE

def noise_deck():
    checks = "\n".join(
        f"let margin = abs(@n.xota.{device}[vds]) - abs(@n.xota.{device}[vdss])\n"
        f"if margin < 0.05\n  echo \"xota.{device} is below 50 mV of saturation margin\"\n  set valid = 0\nend"
        for device in OTA_DEVICES)
    return f"""
* SUPPLY AND PINS
vsupply vdd 0 {{vdd}}
vground vss 0 0
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias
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


def noise_spectrum(folder, log):
    """Frequency (Hz) and input-referred density (V^2/Hz) of the noise deck."""
    if "operating point holds" not in log:
        raise ValueError("noise: the operating point does not hold, no figure")
    data = measure.read_wrdata(folder / "noise_spectrum.txt", ["spectrum"])
    return data["time"], data["spectrum"] ** 2


def noise_parts(frequency, density):
    """In-band flicker and sampled white noise of the spectrum, as powers in V^2.

    Noise in the band adds directly; noise above it folds into the band as a white sequence
    whose in-band share is one part in OSR.
    """
    in_band = frequency <= BAND
    direct = np.trapezoid(density[in_band], frequency[in_band])
    folded = np.trapezoid(density[~in_band], frequency[~in_band]) / OSR
    return float(direct), float(folded)


def ota1_noise_model(frequency, density):
    """{white (V^2/Hz), kf (V^2), sampled (V^2 a sample)} for the model's OTA noise."""
    white, kf = measure.fit_noise(frequency, density, white_band=(3e3, 30e3), flicker_band=(1, 30))
    above = frequency > BAND
    wideband = np.trapezoid(density[above] - kf / frequency[above], frequency[above])
    return {"white": white, "kf": kf, "sampled": float(max(wideband, 0.0))}


# COMPARATOR

def comparator_deck():
    return deck_circuit("benches/comparator_offset.sp") + """
.control
set num_threads=1
save clk phc yp yn d
run
wrdata comparator_offset.txt v(clk) v(phc) v(yp) v(yn) v(d)
.endc
"""


def comparator_offset(folder, vdd):
    """Trip point of the comparator's ramp run (V at its input) and the number of decisions.

    y is read as the comparator starts to evaluate, and d just before it is reset. Only
    evaluations after clk first rises count: while the supply ramps up, before the clock runs,
    phc can open the latch gates once with the StrongARM still idle, which is no decision.
    """
    trace = measure.read_wrdata(folder / "comparator_offset.txt", ["clk", "phc", "yp", "yn", "d"])
    time = trace["time"]
    clocked = measure.crossings(time, trace["clk"], vdd / 2, rising=True)
    if len(clocked) == 0:
        raise ValueError("the clock never rises")
    starts = measure.crossings(time, trace["phc"], vdd / 2, rising=True)
    starts = starts[starts > clocked[0]]
    ends = measure.crossings(time, trace["phc"], vdd / 2, rising=False)
    if len(starts) == 0:
        raise ValueError("the comparator never evaluates")
    ends = ends[ends > starts[0]]
    count = min(len(starts), len(ends))
    y = measure.sample_before(time, trace["yp"] - trace["yn"], starts[:count], 0.1e-9)
    bits = (measure.sample_before(time, trace["d"], ends[:count], 0.2e-9) > vdd / 2).astype(int)
    return measure.trip_point(y, bits), count


def ktc_variance(capacitance, temperature):
    """Differential kT/C of a pair of capacitors sampled once, V^2."""
    return 2 * BOLTZMANN * temperature / capacitance
