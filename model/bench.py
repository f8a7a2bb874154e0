# Model bench: block fits, the chain against the transistors, sensitivity

import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import fit, link, measure, raw, spice
from model.chain import Chain

CURRENTS = (5e-6, 200e-6)
LEVELS = ("pd_v", "sg_v", "postp_v", "postn_v", "outp_v", "outn_v")
SPEC_OFFSET_V = 4e-3
SEED = 7


class BenchError(RuntimeError):
    """A setting that the bench can't run without."""


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def differential(folder, name, plus="v(outp)", minus="v(outn)"):
    frequency, traces = raw.read(folder / name, [plus, minus], plot="AC Analysis")
    return frequency, traces[plus] - traces[minus]


def noise(folder, name, trace="onoise_spectrum"):
    frequency, traces = raw.read(folder / name, [trace], plot="Noise Spectral Density Curves")
    return frequency, np.abs(traces[trace]) ** 2


def simulate(folder, header, netlist, iavg):
    """Run the four block benches at one average current and fit the chain."""
    sub = folder / f"iavg_{iavg:g}"
    sub.mkdir(exist_ok=True)

    # Run the core with its loads, then the buffer and the loop at the core's levels
    levels = spice.run(spice.deck("core", sub, header, netlist, {"iavg": iavg}, fixture=True), LEVELS)
    levels = {name: levels[name] for name in LEVELS}
    spice.run(spice.deck("buffer", sub, header, netlist, levels))
    loop_op = spice.run(spice.deck("offset", sub, header, netlist, levels), ("sink_ua", "offset_mv"))
    spice.run(spice.deck("chain", sub, header, netlist, {"iavg": iavg}, top=True, fixture=True))

    # Fit the core's pole pair, zero and output poles
    frequency, zcore = differential(sub, "core_ac.raw", "v(postp)", "v(postn)")
    core = fit.core(frequency, zcore)

    # Fit the followers' gain and pole
    frequency, out = differential(sub, "buffer_ac.raw")
    _, into = differential(sub, "buffer_ac.raw", "v(inp)", "v(inn)")
    buffer = fit.buffer(frequency, out / into)

    # Fit the integrator and take the sink's gm
    frequency, traces = raw.read(sub / "offset_ac.raw", ["v(senp)", "v(senn)", "v(sg)", "i(vdrain)"],
                                 plot="AC Analysis")
    sense = traces["v(senp)"] - traces["v(senn)"]
    loop = fit.integrator(frequency, traces["v(sg)"] / sense, -traces["i(vdrain)"] / traces["v(sg)"])

    # Gather the noise densities on the core's grid
    noise_frequency, core_noise = noise(sub, "core_noise.raw", "inoise_spectrum")
    grids = [noise(sub, name) for name in ("offset_noise.raw", "buffer_noise.raw")]
    for grid, _ in grids:
        if len(grid) != len(noise_frequency) or not np.allclose(grid, noise_frequency):
            raise BenchError("the block benches' noise sweeps do not share one grid")
    chain = Chain(core, buffer, loop, noise_frequency, core_noise, grids[0][1], grids[1][1])

    # Read the transistors' own response and noise
    frequency, circuit = differential(sub, "chain_ac.raw")
    circuit_noise_frequency, circuit_noise = noise(sub, "chain_noise.raw")
    return chain, loop_op, (frequency, circuit, circuit_noise_frequency, circuit_noise)


def compare(chain, transistors):
    """Figures of the model against the whole circuit's ac and .noise."""
    frequency, circuit, noise_frequency, circuit_noise = transistors
    model = chain.transfer(frequency)
    figures = {}
    for name, response in (("model", model), ("circuit", circuit)):
        figures[f"{name}_bw_mhz"] = measure.bandwidth(frequency, response) / 1e6
        figures[f"{name}_zt_dbohm"] = 20 * np.log10(measure.level_at(frequency, response, 100e6))
        figures[f"{name}_f_low_mhz"] = measure.low_corner(frequency, response) / 1e6
        figures[f"{name}_peaking_db"] = measure.peaking(frequency, response)

    # Refer each output noise to the input by its own Zt at 100 MHz
    model_noise = chain.output_noise(noise_frequency)
    model_zt = measure.level_at(frequency, model, 100e6)
    circuit_zt = measure.level_at(frequency, circuit, 100e6)
    figures["model_noise_na"] = np.sqrt(measure.integrate(noise_frequency, model_noise, 1e9)) / model_zt * 1e9
    figures["circuit_noise_na"] = np.sqrt(measure.integrate(noise_frequency, circuit_noise, 1e9)) / circuit_zt * 1e9

    figures["bw_error_pct"] = 100 * abs(figures["model_bw_mhz"] / figures["circuit_bw_mhz"] - 1)
    return figures


def parameters(chain):
    core, buffer, loop = chain.core, chain.buffer, chain.loop
    figures = {
        "core_r0_ohm": core.r0,
        "core_fn_mhz": core.fn / 1e6,
        "core_q": core.q,
        "core_tz_ps": core.tz * 1e12,
        "core_fit_error_db": core.error_db,
        "buffer_gain": buffer.gain,
        "buffer_fb_mhz": buffer.fb / 1e6,
        "buffer_fit_error_db": buffer.error_db,
        "loop_a0_db": 20 * np.log10(loop.a0),
        "loop_fi_hz": loop.fi,
        "loop_f2_mhz": loop.f2 / 1e6,
        "loop_fit_error_db": loop.error_db,
        "sink_gm_us": loop.gm * 1e6,
    }
    for index, fp in enumerate(chain.core.poles, start=1):
        figures[f"core_fp{index}_mhz"] = fp / 1e6
    return figures


def sensitivity(chain):
    """Long PRBS eyes on the model, with the offset entered at the specification's limit."""
    # The bench runs one sample with no mismatch, so it can't measure the residual offset
    results = link.link(chain.transfer, chain.forward, chain.input_noise, SPEC_OFFSET_V, False, SEED)
    return results, link.report(results)


def curves(chain, transistors, results):
    frequency, circuit, noise_frequency, circuit_noise = transistors
    circuit_zt = np.abs(circuit)
    return {
        "frequency_hz": frequency.tolist(),
        "zt_model_ohm": np.abs(chain.transfer(frequency)).tolist(),
        "zt_circuit_ohm": circuit_zt.tolist(),
        "noise_frequency_hz": noise_frequency.tolist(),
        "noise_in_model_a2hz": chain.input_noise(noise_frequency).tolist(),
        "noise_in_circuit_a2hz": (circuit_noise / np.interp(noise_frequency, frequency, circuit_zt) ** 2).tolist(),
        "oma_curve": {"oma_ua": (results["oma_curve"]["oma"] * 1e6).tolist(),
                      "ber": results["oma_curve"]["ber"].tolist()},
        "bathtub": {"phase_ps": (results["bathtub"]["phase_s"] * 1e12).tolist(),
                    "ber": results["bathtub"]["ber"].tolist()},
        "offset_measured": results["offset_measured"],
    }


def main():
    started = time.process_time()
    try:
        header, netlist, folder = environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        printed = []
        saved = {"corner": corner}
        for iavg in CURRENTS:
            print(f"model: {corner}, average photocurrent {iavg * 1e6:g} uA")
            chain, loop_op, transistors = simulate(folder, header, netlist, iavg)
            figures = {**parameters(chain), **compare(chain, transistors)}

            # Show where the loop bench held the sink, and the OTA's own offset there
            figures["loop_sink_ua"] = loop_op["sink_ua"]
            figures["loop_offset_mv"] = loop_op["offset_mv"]
            for name, value in figures.items():
                print(f"model: {iavg * 1e6:g} uA, {name} {value:.5g}")
            results, link_figures = sensitivity(chain)
            figures.update({name: float(value) for name, value in link_figures.items()})
            printed.append(figures)
            if iavg == max(CURRENTS):
                saved.update(curves(chain, transistors, results))
    except (BenchError, spice.SpiceError, raw.RawError, fit.FitError, measure.MeasureError,
            link.LinkError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Print the figures only once every step has passed
    (folder / "model.json").write_text(json.dumps(saved))
    for figures in printed:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {time.process_time() - started:.1f} s of CPU in Python and "
          f"{ngspice.ru_utime + ngspice.ru_stime:.1f} s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
