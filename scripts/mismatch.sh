#!/usr/bin/env bash
# Recorded mismatch runs at tt, outside CI: the comparator's input offset and the integrator-1
# step over 30 fixed-seed samples. The configuration is generated under build/ so that no
# configuration in signoff/ gains rows.
set -eu
cd "$(dirname "$0")/.."
mkdir -p build
cat > build/mismatch.toml <<'TOML'
include = "signoff/modulator.toml"

[[spec]]
name = "comparator_offset_spread"
figure = "comparator_offset.offset_mv"
stretch = true
samples = 30
statistic = "3sigma"
unit = "mV"
corners = ["tt"]
reason = "a recorded figure for the model, taken at the typical corner"
about = "comparator input offset referred to the summer output, mean plus and minus 3 sigma (schematic)"

[[spec]]
name = "int1_settling_spread"
figure = "int1_step.settle_ns"
max = 200
samples = 30
unit = "ns"
corners = ["tt"]
reason = "a recorded run at the typical corner"
about = "integrator-1 step settling over mismatch samples"
TOML
signoff sim build/mismatch.toml comparator_offset int1_step --corner tt --samples 30 -j "${JOBS:-2}" --out build/mismatch
