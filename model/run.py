"""Model bench: block runs at the corner and at the delay chain's sizing corner, one short write and read
of the whole macro, and the model's figures beside the transistors'."""
import math
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import equations  # noqa: E402
import measure  # noqa: E402
import pattern_measure  # noqa: E402
import pattern_run  # noqa: E402

# Mismatch samples of each block run, with the sign-off's seeds 1 to SAMPLES.
SAMPLES = 10
SIZING_CORNER = "ss_cold"
RUNS_AT_ONCE = 2
LIMITS = ROOT / "signoff" / "seltide.limits.toml"
# Swing of the bitline bench's capacitance sweep, as in model/bitline.sp.
SWING = 0.6


RunError = pattern_run.RunError
environment = pattern_run.environment


# DECKS

def deck(template, header, netlist):
    """A bench deck with the run's models and cells in place of its title's next line."""
    lines = (ROOT / template).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", environment("PDK_ROOT"))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def replace_once(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"the header has {count} {what} lines, not one")
    return result


def sample_header(text, seed):
    """The run's header with mismatch on, drawn from SEED."""
    text = replace_once(text, r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    return replace_once(text, r"^(\.option seed=)\d+", rf"\g<1>{seed}", "seed")


def sizing_header(text, corner):
    """The run's header moved to the sizing corner of the limits. The delay chain is sized there,
    so each corner's run simulates that corner's blocks as well."""
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}
    replacements = (
        (r"^\* .*$", f"* {corner['name']}, the delay chain's sizing corner", "title"),
        (r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice", "fet parameter"),
        (r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice", "resistor parameter"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice", "capacitor parameter"),
        (r"corners/\w+\.spice", f"corners/{process}.spice", "corner"),
        (r"corners/\w+/specialized_cells\.spice", f"corners/{process}/specialized_cells.spice",
         "specialized cell"),
        (r"rescap/res_[a-z]+__cap_[a-z]+\.spice",
         f"rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}.spice", "rescap"),
        (r"rescap/res_[a-z]+__cap_[a-z]+__lin\.spice",
         f"rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}__lin.spice", "linear rescap"),
        (r"^\.temp .*$", f".temp {corner['temp']}", ".temp"),
        (r"^\.param vdd=.*$", f".param vdd={corner['vdd']}", "vdd"),
    )
    for pattern, replacement, what in replacements:
        if what == "title":
            text = re.sub(pattern, replacement, text, count=1, flags=re.MULTILINE)
        else:
            text = replace_once(text, pattern, replacement, what)
    return text


def limits_corner(name):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return corner
    raise RunError(f"{LIMITS} has no corner {name}")


# RUNS

def simulate(folder, text):
    """Runs a deck in its own folder and gives its log. Any ngspice error fails the run."""
    pattern_run.write_deck(folder, text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return pattern_run.checked_log(folder, result.returncode)


class Blocks:
    """The block runs of one corner, nominal and with mismatch. At the delay chain's sizing corner only
    those that size the chain are made."""

    def __init__(self, folder, header_text, netlist, vdd, sizing):
        self.folder = folder
        self.netlist = netlist
        self.vdd = vdd
        folder.mkdir(parents=True, exist_ok=True)
        self.header = folder / "header.spice"
        self.header.write_text(header_text)
        self.sample_headers = []
        for seed in range(1, SAMPLES + 1):
            path = folder / f"header_sample_{seed}.spice"
            path.write_text(sample_header(header_text, seed))
            self.sample_headers.append(path)
        self.sizing = sizing

    def jobs(self):
        """Each job is a name, a folder and its deck."""
        if self.sizing:
            stages = replace_once(deck("model/stages.sp", self.header, self.netlist),
                                  r"^\.param accesses = 3$", ".param accesses = 1", "accesses")
            found = [("stages", self.folder / "stages", stages),
                     ("bitline", self.folder / "bitline", deck("model/bitline.sp", self.header, self.netlist))]
            sampled = [("sense_offset", "benches/sense_offset.sp")]
        else:
            nominal = [("thresholds", "benches/thresholds.sp"), ("stages", "model/stages.sp"),
                       ("completion", "model/completion.sp"), ("bitline", "model/bitline.sp")]
            found = [(name, self.folder / name, deck(template, self.header, self.netlist))
                     for name, template in nominal]
            sampled = [("sense_offset", "benches/sense_offset.sp"), ("bitline", "model/bitline.sp"),
                       ("read_path", "benches/read_path.sp")]
        for name, template in sampled:
            for seed, header in enumerate(self.sample_headers, 1):
                found.append((f"{name}_sample_{seed}", self.folder / f"{name}_sample_{seed}",
                              deck(template, header, self.netlist)))
        return found

    def far_read(self):
        """The stages bench's read of row 0, with the gate chain that runs beside it."""
        return measure.waves(self.folder / "stages" / "stages_read_row0.raw",
                             measure.READ_NAMES + measure.GATE_NAMES)

    def chain_sizing(self, logs):
        """The figures that size the delay chain. The rest of the corner is left unknown."""
        vdd = self.vdd
        far = self.far_read()
        read = measure.read_stages_to_sense(far, vdd, "v(wl0)")
        gate = measure.gate_delay(far, vdd)
        bitline_wave = measure.waves(self.folder / "bitline" / "bitline.raw", measure.BITLINE_NAMES)
        offsets = [measure.printed(logs[f"sense_offset_sample_{seed}"], "offset_mv") * 1e-3
                   for seed in range(1, SAMPLES + 1)]
        unknown = math.nan
        return equations.Corner(
            vdd=vdd, trigger_threshold=unknown,
            data=bitline(measure.bitline_figures(bitline_wave, vdd, SWING, "i(vbitline)")),
            dummy=None, word_far=read["word"], word_near=None, input=read["input"],
            word_line=read["word_line"], trigger=unknown, sense=unknown, tree=unknown, acknowledge=unknown,
            write_input=unknown, write_word_line=unknown, flip=unknown, write_acknowledge=unknown,
            gate=gate, offset_sigma=measure.sigma(offsets, "offset"), split_sigma=unknown,
            current_sigma=unknown)

    def corner(self, logs):
        """The model's figures of this corner from the runs' logs and raw files."""
        vdd = self.vdd
        threshold = measure.printed(logs["thresholds"], "trigger_threshold_v")
        stages = self.folder / "stages"
        far = self.far_read()
        read_far = measure.read_stages(far, vdd, threshold, "v(wl0)", "v(blbd0)")
        read_near = measure.read_stages(measure.waves(stages / "stages_read_row15.raw",
                                                      measure.READ_NAMES), vdd, threshold, "v(wl15)",
                                       "v(blbd3)")
        write = measure.write_stages(measure.waves(stages / "stages_write_row0.raw", measure.WRITE_NAMES),
                                     vdd)
        gate = measure.gate_delay(far, vdd)
        completion = measure.completion_stages(
            measure.waves(self.folder / "completion" / "completion.raw", measure.COMPLETION_NAMES), vdd)
        bitline_wave = measure.waves(self.folder / "bitline" / "bitline.raw", measure.BITLINE_NAMES)
        bitlines = {side: measure.bitline_figures(bitline_wave, vdd, SWING, source)
                    for side, source in (("data", "i(vbitline)"), ("dummy", "i(vdummy)"))}
        offsets = [measure.printed(logs[f"sense_offset_sample_{seed}"], "offset_mv") * 1e-3
                   for seed in range(1, SAMPLES + 1)]
        currents = []
        for seed in range(1, SAMPLES + 1):
            wave = measure.waves(self.folder / f"bitline_sample_{seed}" / "bitline.raw",
                                 measure.BITLINE_NAMES)
            currents.append(measure.bitline_figures(wave, vdd, SWING, "i(vbitline)")["bitline_amps"][-1])
        splits = [measure.printed(logs[f"read_path_sample_{seed}"], "split_mv") * 1e-3
                  for seed in range(1, SAMPLES + 1)]
        corner = equations.Corner(
            vdd=vdd,
            trigger_threshold=threshold,
            data=bitline(bitlines["data"]),
            dummy=bitline(bitlines["dummy"]),
            word_far=read_far["word"],
            word_near=read_near["word"],
            input=read_far["input"],
            word_line=read_far["word_line"],
            trigger=read_far["trigger"],
            sense=read_far["sense"],
            tree=completion["tree"],
            acknowledge=completion["acknowledge"],
            write_input=write["input"],
            write_word_line=write["word_line"],
            flip=write["flip"],
            write_acknowledge=write["acknowledge"],
            gate=gate,
            offset_sigma=measure.sigma(offsets, "offset"),
            split_sigma=measure.sigma(splits, "split"),
            current_sigma=measure.sigma(currents, "current") / (sum(currents) / len(currents)),
        )
        bench = {"split_far": read_far["split"], "split_near": read_near["split"],
                 "dummy": read_far["dummy"], "split_samples": splits}
        return corner, bench


def bitline(figures):
    return equations.Bitline(
        capacitance=figures["capacitance"],
        current=equations.Table(figures["bitline_volts"], figures["bitline_amps"]),
        opening=equations.Table(figures["word_volts"], figures["word_amps"]),
    )


def macro_run(folder, header, netlist, vdd):
    """One write of 0x0000 to row 0 and its read, the costliest read, on the whole macro."""
    template = (ROOT / "benches" / "pattern.sp").read_text()
    text = pattern_run.pass_deck(template, "checkerboard", (0,), header, netlist)
    runs = pattern_run.run_all(folder, {"model": text})
    raw = pattern_run.check(folder / "model", runs["model"])
    shakes, found, left_out = pattern_measure.measure(pattern_measure.Waves(str(raw), vdd))
    if found.get("handshakes") != 2 or found.get("incomplete_handshakes") != 0:
        raise RunError(f"the whole macro made {found.get('handshakes')} handshakes, "
                       f"{found.get('incomplete_handshakes')} incomplete, not one write and one read")
    if found.get("bit_errors") != 0:
        raise RunError(f"the whole macro read back {found.get('bit_errors')} bit errors")
    for name in ("read_ack_ns", "write_ack_ns"):
        if name not in found:
            raise RunError(f"the whole macro gave no {name}: {left_out.get(name, 'not measured')}")
    return found["read_ack_ns"] * 1e-9, found["write_ack_ns"] * 1e-9


# MAIN

def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        header_path = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner_name = environment("SIGNOFF_CORNER")
        header_text = Path(header_path).read_text()
        own = Blocks(folder / "blocks", header_text, netlist, vdd, sizing=False)
        groups = {"own": own}
        if corner_name != SIZING_CORNER:
            sizing_corner = limits_corner(SIZING_CORNER)
            groups["sizing"] = Blocks(folder / "sizing", sizing_header(header_text, sizing_corner),
                                      netlist, float(sizing_corner["vdd"]), sizing=True)
        pool = ThreadPoolExecutor(max_workers=RUNS_AT_ONCE)
        try:
            macro = pool.submit(macro_run, folder, header_path, netlist, vdd)
            futures = {(group, name): pool.submit(simulate, path, text)
                       for group, blocks in groups.items() for name, path, text in blocks.jobs()}
            logs = {group: {} for group in groups}
            for (group, name), future in futures.items():
                logs[group][name] = future.result()
            macro_read, macro_write = macro.result()
        finally:
            # A failed run leaves the runs not yet started unmade.
            pool.shutdown(wait=True, cancel_futures=True)
        corner, bench = own.corner(logs["own"])
        sizing = groups["sizing"].chain_sizing(logs["sizing"]) if "sizing" in groups else corner
        figures = figures_of(corner, sizing, bench, macro_read, macro_write)
    except (RunError, measure.MeasureError, equations.ModelError, pattern_measure.RawError,
            OSError, ValueError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {used.ru_utime + used.ru_stime:.0f} s of CPU in its runs", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def figures_of(corner, sizing, bench, macro_read, macro_write):
    stages = equations.read_stages(corner)
    read = sum(stages.values())
    write = equations.write_time(corner)
    failures = equations.read_failures(corner)
    chain = equations.chain(corner, sizing)
    figures = {
        "read_ack_ns": read * 1e9,
        "macro_read_ack_ns": macro_read * 1e9,
        "read_ack_error_pct": 100 * abs(read - macro_read) / macro_read,
        "write_ack_ns": write * 1e9,
        "macro_write_ack_ns": macro_write * 1e9,
        "write_ack_error_pct": 100 * abs(write - macro_write) / macro_write,
    }
    figures.update({f"stage_{name}_ns": value * 1e9 for name, value in stages.items()})
    figures.update({
        "bench_dummy_ns": bench["dummy"] * 1e9,
        "data_capacitance_ff": corner.data.capacitance * 1e15,
        "dummy_capacitance_ff": corner.dummy.capacitance * 1e15,
        "data_current_ua": corner.data.current.at(corner.vdd) * 1e6,
        "dummy_current_ua": corner.dummy.current.at(corner.vdd) * 1e6,
        "trigger_threshold_v": corner.trigger_threshold,
        "gate_ps": corner.gate * 1e12,
        "split_mv": failures["split_far"] * 1e3,
        "split_near_mv": failures["split_near"] * 1e3,
        "bench_split_mv": bench["split_far"] * 1e3,
        "bench_split_near_mv": bench["split_near"] * 1e3,
        "split_sample_mean_mv": 1e3 * sum(bench["split_samples"]) / len(bench["split_samples"]),
        "split_sigma_mv": corner.split_sigma * 1e3,
        "margin_mv": equations.timing_margin(failures["split_far"], corner.offset_sigma) * 1e3,
        "offset_sigma_mv": corner.offset_sigma * 1e3,
        "current_sigma_pct": corner.current_sigma * 100,
        "fail_log10_far": failures["far"],
        "fail_log10_near": failures["near"],
        "fail_log10_array": failures["array"],
        "chain_stages": equations.chain_length(sizing),
        "chain_read_ack_ns": chain["read"] * 1e9,
        "chain_split_mv": chain["split"] * 1e3,
        "chain_margin_mv": equations.timing_margin(chain["split"], corner.offset_sigma) * 1e3,
        "chain_fail_log10": chain["bit"],
        "chain_fail_log10_array": chain["array"],
        "chain_time_ratio": read / chain["read"],
    })
    return figures


if __name__ == "__main__":
    sys.exit(main())
