# ----------------------------------------------------------------------------
# bench.py   block runs, fit and model runs at one corner
# ----------------------------------------------------------------------------
"""Command of the model bench.

Every block run is a bench body from benches/ behind the corner's header and
cells, run in this bench's own folder, so the model takes nothing from other
benches. The whole driver runs once at 0.25 V for the comparison.
"""

import os
import time

from odedrive import duty_bench
from odedrive.model import fit, runs, spectrum
from odedrive.model.loop import ModelError
from odedrive.model.carrier import CarrierError

BLOCKS = ("integrator_parts", "ota_ac", "carrier_wave", "comparator_delay", "bridge_switch", "noise")
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def block_run(name, setup, vin=None):
    """Run one bench body at the corner and return its figures."""
    body = (duty_bench.ROOT / "benches" / f"{name}.sp").read_text()
    text = duty_bench.deck(body, setup["header"], setup["netlist"], vin)
    seconds = duty_bench.simulate(name, text, setup["folder"])
    print(f"{name}_s = {seconds:.1f}", flush=True)
    log = (setup["folder"] / f"{name}.log").read_text(errors="replace")
    return fit.read_figures(log, fit.FIGURES[name], name)


def print_fit(params):
    """The fitted parameters that no block run prints as they are."""
    print(f"tdead_rise_ns = {params.dead_rise * 1e9:.3f}")
    print(f"tdead_fall_ns = {params.dead_fall * 1e9:.3f}")
    print(f"tdriver_rise_ns = {params.drv_rise * 1e9:.3f}")
    print(f"tdriver_fall_ns = {params.drv_fall * 1e9:.3f}")
    print(f"tau_carrier_us = {params.tau * 1e6:.4g}", flush=True)


def main(environ):
    start = time.monotonic()
    setup = duty_bench.settings(environ, SETTINGS)

    # block runs and fit
    figures = {name: block_run(name, setup) for name in BLOCKS}
    params = fit.parameters(figures, setup["vdd"])
    print_fit(params)

    # model
    modelled = time.monotonic()
    thdn, peak = runs.thdn(params)
    print(f"thdn_pct = {thdn:.5g}")
    print(f"thdn_peak_v = {peak:.5g}", flush=True)
    rejection, frequency = runs.rejection_db(params)
    print(f"rejection_217_db = {rejection:.4g}")
    print(f"ripple_hz = {frequency:.5g}", flush=True)
    model_v = runs.dc_load(params)
    print(f"model_run_s = {time.monotonic() - modelled:.1f}", flush=True)

    # transistors at 0.25 V against the model
    transistor_v = block_run("model_dc", setup, vin=runs.DC_INPUT)["load_v"]
    print(f"model_dc_v = {model_v:.6g}")
    print(f"transistor_dc_v = {transistor_v:.6g}")
    print(f"match_pct = {runs.match_pct(model_v, transistor_v):.4g}")
    print(f"run_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main(os.environ)
    except (duty_bench.BenchError, fit.FitError, ModelError, CarrierError, spectrum.SpectrumError, OSError) as error:
        raise SystemExit(f"model: {error}")
