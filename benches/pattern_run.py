"""Pattern bench as four ngspice runs, each pass in two halves of rows, judged together by pattern_measure."""
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pattern_measure  # noqa: E402

# Each run writes its rows and reads them back. Its master is build/benches/master_NAME.vvp.
LOW = tuple(range(0, 8))
HIGH = tuple(range(8, 16))
PROCESSES = (("checkerboard_low", "checkerboard", LOW), ("checkerboard_high", "checkerboard", HIGH),
             ("inverse_low", "inverse", LOW), ("inverse_high", "inverse", HIGH))
CELL_SAVED = re.compile(r"v\(xdut\.xarray\.xcell_(\d+)_\d+\.q\)", re.IGNORECASE)
# MEMORY SLOTS
# A run of the whole macro holds about 2.6 GB, mostly per-device copies of the kit's models. The pattern
# runs of every corner share these slots on the machine, so that sign-off can run other benches beside them
# within its memory.
SLOTS = 5
SLOT_FOLDER = Path(tempfile.gettempdir()) / "seltide-pattern-slots"
POLL_SECONDS = 1.0
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def pass_deck(template, pattern, rows, header, netlist):
    """The pattern deck for one run, with the models and cells, its pass's array and its rows' cells saved."""
    lines = template.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", environment("PDK_ROOT"))
    # ngspice lowercases the d_cosim path, so the master is linked into the run folder under a plain name.
    master = f"{ROOT}/build/benches/master.vvp"
    if master not in body:
        raise RunError("the pattern deck names no $ROOT/build/benches/master.vvp")
    body = body.replace(master, "master.vvp")
    if pattern == "inverse":
        # The inverse pass starts from the checkerboard that the first pass leaves in the array.
        body = re.sub(r"(\.qb?\))=(0|\{vdd\})",
                      lambda match: match.group(1) + ("={vdd}" if match.group(2) == "0" else "=0"),
                      body)
    body = "\n".join(saved_rows(line, rows) for line in body.splitlines())
    return (f"{title}, {pattern} pass, rows {rows[0]} to {rows[-1]}\n"
            f".include {header}\n.include {netlist}\n{body}\n")


def saved_rows(line, rows):
    """A .save line less the cells of rows that the run does not write."""
    if not line.lower().startswith(".save"):
        return line
    kept = [item for item in line.split()[1:]
            if not (match := CELL_SAVED.fullmatch(item)) or int(match.group(1)) in rows]
    return ".save " + " ".join(kept) if kept else "* cells of rows not written"


def start(folder, name, deck):
    master = ROOT / "build" / "benches" / f"master_{name}.vvp"
    if not master.is_file():
        raise RunError(f"{master} is not built, run make build")
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "master.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(master)
    write_deck(folder, deck)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def write_deck(folder, deck):
    """A run folder with its deck and the ngspice settings of every run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck)


def checked_log(folder, returncode):
    """The log of a finished ngspice run. A non-zero exit or any error line fails the run."""
    text = (folder / "run.log").read_text(errors="replace")
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode} in {folder}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise RunError(f"ngspice reported an error in {folder}: {errors[0].strip()}")
    return text


def check(folder, process):
    checked_log(folder, process.returncode)
    raw = folder / "pattern.raw"
    if not raw.is_file():
        raise RunError(f"no pattern.raw in {folder}")
    return raw


def take_slot(folder=SLOT_FOLDER, slots=SLOTS):
    """An open slot file under an exclusive lock, or None while every slot is taken. The lock goes with the file."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(slots):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


def run_all(run_folder, decks):
    """Runs every deck as a slot comes free, and gives each run's process with its exit code."""
    pending = list(decks.items())
    running = {}
    finished = {}
    try:
        while pending or running:
            while pending:
                slot = take_slot()
                if slot is None:
                    break
                name, deck = pending.pop(0)
                running[name] = (start(run_folder / name, name, deck), slot)
            for name, (process, slot) in list(running.items()):
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if not pid:
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                slot.close()
                del running[name]
                finished[name] = process
                print(f"{name} run: {usage.ru_utime + usage.ru_stime:.0f} s of CPU, "
                      f"{usage.ru_maxrss * 1024 / 1e9:.2f} GB at most", file=sys.stderr)
            if pending or running:
                time.sleep(POLL_SECONDS)
    finally:
        for process, slot in running.values():
            process.kill()
            process.wait()
            slot.close()
    return {name: finished[name] for name in decks}


def main():
    try:
        run_folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        template = (ROOT / "benches" / "pattern.sp").read_text()
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        decks = {name: pass_deck(template, pattern, rows, header, netlist)
                 for name, pattern, rows in PROCESSES}
        runs = run_all(run_folder, decks)
        raws = {name: check(run_folder / name, process) for name, process in runs.items()}
        results = {}
        for name, raw in raws.items():
            print(f"run {name}", file=sys.stderr)
            shakes, found, left_out = pattern_measure.measure(pattern_measure.Waves(str(raw), vdd))
            results[name] = (found, left_out)
        figures, unmeasured = pattern_measure.merge(list(results.values()))
        costly = [(found["read_energy_pj"], name) for name, (found, _) in results.items()
                  if "read_energy_pj" in found]
        if costly:
            print(f"run {max(costly)[1]} holds the costliest read", file=sys.stderr)
    except (RunError, pattern_measure.RawError, OSError, ValueError) as error:
        print(f"pattern_run: error: {error}", file=sys.stderr)
        return 1
    for name, reason in unmeasured.items():
        print(f"{name} not measured, {reason}", file=sys.stderr)
    for name, value in figures.items():
        print(pattern_measure.show(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
