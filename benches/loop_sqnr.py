import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure, model  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402

AMPLITUDE_DBFS = -3.0


def main():
    context = Context()
    loop = model.from_netlist(context.netlist.read_text(), context.cap_corner)
    print(measure.figure_line("k1", loop.first.k))
    print(measure.figure_line("k2", loop.second.k))
    print(measure.figure_line("summer_x1_weight", loop.summer.c1 / loop.summer.c0))
    print(measure.figure_line("summer_x2_weight", loop.summer.c2 / loop.summer.c0))

    # IDEAL LOOP, -3 DBFS TONE
    tone = model.sine(AMPLITUDE_DBFS, model.TONE_BIN, model.RECORD, loop.full_scale)
    run = model.simulate(loop, tone)
    figures = model.spectrum(run.bits, model.TONE_BIN, loop.clock)
    print(measure.figure_line("x1_peak_pct", max(abs(run.x1)) / loop.full_scale * 100))
    print(measure.figure_line("sqnr_db", figures.sndr_db))


if __name__ == "__main__":
    main()
