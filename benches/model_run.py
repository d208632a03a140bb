import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from production import SOURCE_OHM, tap_shares  # noqa: E402

PHASE = 62.5e-9          # one gclk period
STEP = PHASE / 64        # the model's step, and its record's
SOURCES = ["model/navpf_model.sv", "model/navpf_model_tb.sv", "rtl/navpf_seq.sv"]
NAMES = (["r_source", "ron", "r_assist"] + [f"rin_{k}" for k in range(32)] + [f"c_p{k}" for k in range(8)]
         + [f"c_n{k}" for k in range(8)] + [f"ct_{j}" for j in range(3)] + [f"gm_plus_{k}" for k in range(64)]
         + [f"gm_zero_{k}" for k in range(64)] + ["gm_minus", "zt", "f_pole", "t_rise", "t_gap", "gap_w"])


class ModelError(Exception):
    pass


def figure(table, key, block):
    value = table.get(key)
    if value is None or not math.isfinite(value):
        raise ModelError(f"the {block} deck printed no {key}")
    return value


def params(block):
    """The model's parameters in SI units from the block decks' figures."""
    rin, bank, gm, tia, pg = (block[name] for name in ("rin", "bank", "gm", "tia", "phasegen"))
    found = {"r_source": SOURCE_OHM, "ron": figure(bank, "ron_in_ohm", "bank"),
             "r_assist": figure(rin, "r_assist_ohm", "rin")}
    found.update((f"rin_{k}", figure(rin, f"r_code{k}_ohm", "rin")) for k in range(32))

    # path capacitors: each side where the deck prints it (mismatch deck), else the mean for all 16
    mean = figure(bank, "c_path_pf", "bank")
    for k in range(8):
        for side in "pn":
            key = f"c_path{k}{side}_pf"
            found[f"c_{side}{k}"] = (figure(bank, key, "bank") if key in bank else mean) * 1e-12

    # the whole tap-node capacitance, from the production procedure's shares: Ct = a C / (1 - a)
    for tap in ("gmp", "gm0", "gmm"):
        figure(bank, f"ct_bank_{tap}_pf", "bank")
    for k in range(3):
        figure(gm, f"cin_tap{k}_ff", "gm")
    shares, _ = tap_shares(bank, gm)
    found.update((f"ct_{j}", a * mean * 1e-12 / (1 - a)) for j, a in enumerate(shares))

    found.update((f"gm_plus_{k}", figure(gm, f"gm_plus_code{k}_us", "gm") * 1e-6) for k in range(64))
    found.update((f"gm_zero_{k}", figure(gm, f"gm_zero_code{k}_us", "gm") * 1e-6) for k in range(64))
    found["gm_minus"] = figure(gm, "gm_minus_us", "gm") * 1e-6
    found["zt"] = figure(tia, "zt_ohm", "tia")
    found["f_pole"] = figure(tia, "pole_mhz", "tia") * 1e6

    # Lines at their 50% levels; the gap's width is placed in the rest of the non-overlap in the ratio of its
    # margins to the falling and the rising line, which the deck gives at the 10% levels.
    width = figure(pg, "pw_min_ns", "phasegen") * 1e-9
    gap = figure(pg, "gap_w_ns", "phasegen") * 1e-9
    before = figure(pg, "gap_margin_before_ns", "phasegen")
    after = figure(pg, "gap_margin_after_ns", "phasegen")
    found["t_rise"] = PHASE - width
    found["t_gap"] = (found["t_rise"] - gap) * before / (before + after)
    found["gap_w"] = gap
    return found


def write_file(path, values):
    """One "name value" line a parameter, in the model's order."""
    lines = []
    for name in NAMES:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise ModelError(f"no finite {name} for the model")
        lines.append(f"{name} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_params(path, block):
    return write_file(path, params(block))


def compile(folder):
    """The model with its testbench and the sequencer's RTL on the kit's cell models, for Icarus."""
    if "PDK_ROOT" not in os.environ:
        raise ModelError("PDK_ROOT is not set: no kit cell models for the sequencer")
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "navpf_model.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "navpf_model_tb", "-o", str(program),
               *(str(ROOT / source) for source in SOURCES), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return program


def run(folder, params_path, codes, tones, t_en, stop, name):
    """One model run: tones as (frequency, differential peak amplitude, start delay), at most five. Returns the
    record folder/name/name.txt (time, vin, vout, ready)."""
    folder = Path(folder)
    program = folder / "navpf_model.vvp"
    if not program.exists():
        raise ModelError(f"{program} is missing: compile the folder first")
    if len(tones) > 5:
        raise ModelError(f"{len(tones)} tones: the testbench drives five at most")
    record = folder / name / f"{name}.txt"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.unlink(missing_ok=True)
    args = [f"+params={Path(params_path).resolve()}", f"+out={record.resolve()}",
            f"+wtc={codes['wtc']}", f"+wto={codes['wto']}", f"+bwt={codes['bwt']}", f"+t_en={t_en:.12g}", f"+stop={stop:.12g}"]
    for k, (freq, amp, delay) in enumerate(tones):
        args += [f"+f{k + 1}={freq:.12g}", f"+a{k + 1}={amp:.12g}", f"+d{k + 1}={delay:.12g}"]
    done = subprocess.run(["vvp", "-n", str(program.resolve()), *args], cwd=record.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (record.parent / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"{name}: the model run failed; see {record.parent / name}.log: {log.strip()[-500:]}")
    if not record.exists():
        raise ModelError(f"{name}: the model wrote no record")
    rows = record.read_text().splitlines()
    expected = math.floor(stop / STEP * (1 + 1e-12)) + 1
    if len(rows) < expected or abs(float(rows[-1].split()[0]) - stop) > 1e-12:
        raise ModelError(f"{name}: the record is short ({len(rows)} rows, {expected} expected, to {stop:g} s)")
    return record
