import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model_params import Running, block_params, run_deck
from measure.pushing import pushing_dynamics
from measure.rawfile import read_raw, signal
from measure.wakeup import wake_time

BAND = 31
T_ENABLE = 5e-9
T_END = 250e-9
WINDOW = (0.33, 0.41)


def write_parameters(values, path, corner, vdd):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {corner}, from the block benches of the model bench\n")
        handle.write(f"# vdd = {vdd}\n")
        for name, value in values.items():
            handle.write(f"{name} = {value:.9g}\n")


def model_wake(folder, parameters, vdd):
    vvp = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-c", "model/sources.f", "model/wake_bench.sv"],
                   cwd=ROOT, check=True)
    trace = folder / "model_trace.txt"
    subprocess.run(["vvp", "-n", str(vvp), f"+params={parameters}", f"+trace={trace}", f"+vdd={vdd}",
                    f"+band={BAND}", f"+stop_ns={T_END * 1e9:.0f}"], check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(trace, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8 or data[-1, 0] < T_END - 1e-10:
        raise ValueError(f"{trace}: model trace is truncated or garbled")
    t, vlo, cycles, ripple = data[:, 0], data[:, 1], data[:, 2], data[:, 7]
    # The model gives the LO as its phase, so a sine of it has the same zero crossings.
    lo = np.where(cycles > 0, np.sin(2 * np.pi * cycles), 0.0)
    return wake_time(t, vlo, lo, T_ENABLE, T_END, WINDOW, ripple=ripple)


def transistor_wake(raw):
    waves = read_raw(raw)
    t = signal(waves, "time")
    diff = signal(waves, "lo_p") - signal(waves, "lo_n")
    # en reaches half the rail 25 ps after its source starts to rise
    return wake_time(t, signal(waves, "vlo"), diff, T_ENABLE + 25e-12, T_END, WINDOW)


def block_parameters(header, netlist, blocks):
    values = block_params(header, netlist, ROOT, blocks)
    values.update(run_deck(ROOT / "benches/model/cout.sp", header, netlist, ROOT, blocks, "cout", ["c_out"]))
    # From the kick to a swing of twice vlo, which takes about two time constants of the build-up
    values["t_build"] = 0.5 * (values["t_osc"] - values["t_trip"] - values["t_kick"])

    run_deck(ROOT / "benches/model/vco_settle.sp", header, netlist, ROOT, blocks, "vco_settle", [])
    settle = read_raw(blocks / "vco_settle.raw")
    _, values["push_fast"], values["tau_push"] = pushing_dynamics(
        signal(settle, "time"), signal(settle, "lo_p") - signal(settle, "lo_n"), 62e-9, 0.33, 0.39)

    ripple = run_deck(ROOT / "benches/model/ripple.sp", header, netlist, ROOT, blocks, "ripple",
                      ["ripple_code8", "iload_code8"])
    values["ripple_factor"] = ripple["ripple_code8"] * values["c_out"] * 2.2e9 / ripple["iload_code8"]
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The transistor wake is the long run, so it starts first and the block decks run beside it
    wake_run = Running(ROOT / "benches/model/wake.sp", header, netlist, ROOT, folder / "wake")
    try:
        values = block_parameters(header, netlist, folder / "blocks")
    except Exception:
        wake_run.process.kill()
        raise
    parameters = folder / "model_parameters.txt"
    write_parameters(values, parameters, os.environ["SIGNOFF_CORNER"], vdd)

    # MODEL AND TRANSISTOR WAKES
    model, model_settled = model_wake(folder, parameters, vdd)
    wake_run.wait_done()
    transistor, transistor_settled = transistor_wake(folder / "wake" / "wake.raw")

    # A wake that never settles reads as the whole span, as the loop bench reports it
    span = T_END - T_ENABLE
    model = span if model is None else model
    transistor = span if transistor is None else transistor
    print(f"rout_full_ohm = {values['rout_full_f2200']:.4g}")
    print(f"model_wake_ns = {model * 1e9:.4g}")
    print(f"transistor_wake_ns = {transistor * 1e9:.4g}")
    print(f"model_lo_ghz = {model_settled / 1e9:.5g}")
    print(f"transistor_lo_ghz = {transistor_settled / 1e9:.5g}")
    print(f"wake_error_pct = {100 * abs(model - transistor) / transistor:.4g}")


if __name__ == "__main__":
    main()
