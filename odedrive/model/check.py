# ----------------------------------------------------------------------------
# check.py   the model against the transistors, tone and ripple
# ----------------------------------------------------------------------------
"""Command of the model_check bench.

The model's THD of one tone and its rejection of 10 kHz supply ripple, each
against the whole driver on transistors at the same corner and condition.
The fit is this bench's own, from the block runs of the model bench, since
benches share no results. The transistors' tone run is the longest, so it
starts as soon as the input level is known and runs beside the rest.
"""

import os
import time
from concurrent.futures import ThreadPoolExecutor

from odedrive import duty_bench, tone
from odedrive.model import bench, fit, runs, spectrum
from odedrive.model.carrier import CarrierError
from odedrive.model.loop import ModelError, Parameters
from odedrive.waveform import WaveformError, read_table, resample

TONE_HZ   = 2e3
RIPPLE_HZ = 10e3
STEP      = 5e-9


def tone_peak(parts):
    """Input peak for the model's load peak, from the resistors' block run."""
    rin, rf = fit.resistors(parts)
    return runs.LOAD_PEAK / runs.closed_loop_gain(Parameters(rin=rin, rf=rf))


def transistor_thd(setup, peak):
    """THD in % of the last tone cycle of the whole driver for an input of peak V."""
    body = (duty_bench.ROOT / "benches" / "model_tone.sp").read_text()
    text = duty_bench.deck(body, setup["header"], setup["netlist"], None,
                           params={"tone_peak": peak, "tone_hz": TONE_HZ})
    print(f"model_tone_s = {duty_bench.simulate('model_tone', text, setup['folder']):.1f}", flush=True)

    table = read_table(setup["folder"] / "tone.txt", ("v_load",))
    stop = table["time"][-1]
    start = stop - 1 / TONE_HZ
    if start < table["time"][0]:
        raise WaveformError("the tone run is shorter than one cycle")
    _, samples = resample(table["time"], table["v_load"], start, stop, STEP)
    return spectrum.thd_pct(samples[:-1], 1 / STEP, TONE_HZ)


def transistor_rejection(setup):
    """Rejection in dB of the whole driver, from ripple_10k's pair of runs."""
    body = (duty_bench.ROOT / "benches" / "ripple_10k.sp").read_text()
    text = duty_bench.deck(body, setup["header"], setup["netlist"], None)
    print(f"ripple_10k_s = {duty_bench.simulate('ripple_10k', text, setup['folder']):.1f}", flush=True)
    return tone.rejection(setup["folder"], RIPPLE_HZ, 1)[3]


def main(environ):
    start = time.monotonic()
    setup = duty_bench.settings(environ, bench.SETTINGS)
    figures = {"integrator_parts": bench.block_run("integrator_parts", setup)}

    with ThreadPoolExecutor(max_workers=1) as pool:
        tone_run = pool.submit(transistor_thd, setup, tone_peak(figures["integrator_parts"]))
        figures.update({name: bench.block_run(name, setup) for name in bench.BLOCKS if name not in figures})
        params = fit.parameters(figures, setup["vdd"])
        bench.print_fit(params)

        # model
        model_thd = runs.thd(params, TONE_HZ)
        model_rejection, _ = runs.rejection_db(params, nominal=RIPPLE_HZ)
        print(f"thd_model_pct = {model_thd:.5g}")
        print(f"rejection_model_db = {model_rejection:.4g}", flush=True)

        # transistors
        transistor_rejection_db = transistor_rejection(setup)
        transistor_thd_pct = tone_run.result()

    print(f"thd_transistor_pct = {transistor_thd_pct:.5g}")
    print(f"rejection_transistor_db = {transistor_rejection_db:.4g}")
    print(f"thd_gap_db = {runs.ratio_db(model_thd, transistor_thd_pct):.3g}")
    print(f"rejection_gap_db = {model_rejection - transistor_rejection_db:.3g}")
    print(f"run_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main(os.environ)
    except (duty_bench.BenchError, fit.FitError, ModelError, CarrierError, spectrum.SpectrumError,
            WaveformError, OSError) as error:
        raise SystemExit(f"model_check: {error}")
