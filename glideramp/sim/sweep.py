"""Energy sweeps of the logic cells"""

import argparse
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from glideramp.rules import load_rules
from glideramp.sim import chain, record, spice
from glideramp.sim.characterise import RAMPS_NS
from glideramp.sim.chain import LONG_CHAIN, SHORT_CHAIN, CellEnergy, ChainRun
from glideramp.sim.record import RecordError, field, number
from glideramp.sim.spice import LIMITS, Corner, cores, read_corners
from glideramp.spec import LOGICLESS, CellSpec, load_spec

NANO = 1e9
JUDGED_NS = 10.0


def measured_first_ramp(path: Path, spec: CellSpec, netlist: Path) -> float:
    """The shortest working ramp in ns that the characteriser recorded for this netlist of the cell."""
    found = record.read(path, record.MEASURED, ("corner", "cells"))
    where = f"{path} ({spec.name})"
    entry = found["cells"].get(spec.name) if isinstance(found["cells"], dict) else None
    if entry is None:
        raise RecordError(f"{path}: no cell {spec.name}")
    record.check_netlist(field(entry, "netlist", where, dict), netlist, where)
    return field(field(entry, "first_ramp", where, dict), "ramp_ns", where)


def kit_netlists(spec: CellSpec, extracted: Path) -> tuple[str, list[Path], Path]:
    """The kit gate beside a cell, its netlists (the gate's own first) and the driver of its inputs."""
    if spec.name not in chain.KIT_PEERS:
        raise RecordError(f"{spec.name}: no kit gate is known to set beside it")
    kit = chain.KIT_PEERS[spec.name]
    return kit, chain.kit_netlists(kit, extracted), Path(extracted) / f"{chain.KIT_DRIVER}.spice"


def kit_cell_name(path: Path, kit: str, netlists: list[Path]) -> str:
    return kit if Path(path) == netlists[0] else Path(path).stem


def data_entry(data: chain.Data) -> dict:
    return {"chained": record.bits_tag(data.chained),
            "sides": [[record.bits_tag(bits) for bits in stage] for stage in data.sides]}


def run_entry(spec: CellSpec, run: ChainRun) -> dict:
    return {"pattern": run.pattern, "ramp_s": run.ramp, "stages": run.stages, "energy_j": run.energy,
            "sources_j": dict(run.sources), "charge_c": run.charge, "halves_j": list(run.halves),
            "phases_j": {name: list(shares) for name, shares in run.phases.items()},
            "losses_j": [[stage, kind, phase, value] for (stage, kind, phase), value in sorted(run.losses.items())],
            "residuals_wait_v": list(run.residuals), "residuals_recovery_v": list(run.recovered),
            "words": data_entry(chain.run_data(spec, run.pattern, run.ramp, run.stages))}


def energy_body(spec: CellSpec, corner: Corner, measured: CellEnergy, netlist: Path, kit_paths: list[Path],
                driver: Path, measured_path: Path, alternating_first_ns: float, failures: list, command: str) -> dict:
    """The body of an energy record: every run, its words and its energies."""
    runs = [run_entry(spec, run) for key in sorted(measured.chains, key=lambda key: (key[0], key[1]))
            for run in measured.chains[key]]
    kit_runs = [{"ramp_s": ramp, "words": [record.bits_tag(word) for word in run.words],
                 "energies_j": list(run.energies)} for ramp, run in sorted(measured.kit.items())]
    static = {record.bits_tag(word): [list(powers) for powers in phases]
              for word, phases in sorted(measured.static.items())}
    return {"cell": spec.name, "command": command,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "netlist": record.netlist_entry(netlist, spec.name),
            "kit": {"cell": measured.kit_cell,
                    "netlists": [record.netlist_entry(path, kit_cell_name(path, measured.kit_cell, kit_paths))
                                 for path in kit_paths],
                    "driver": record.netlist_entry(driver, chain.KIT_DRIVER)},
            "measured_record": Path(measured_path).as_posix(), "alternating_first_ramp_ns": alternating_first_ns,
            "first_ramp_ns": measured.first_ns, "chain_failures": [[ramp, text] for ramp, text in failures],
            "patterns": list(measured.patterns), "seed": chain.SEED, "chains": [SHORT_CHAIN, LONG_CHAIN],
            "window_cycles": chain.WINDOW_CYCLES, "ramps_s": list(measured.ramps),
            "pattern_ramps_s": {pattern: measured.pattern_ramps(pattern) for pattern in measured.patterns},
            "devices": measured.devices, "runs": runs, "kit_runs": kit_runs,
            "static_levels": list(chain.LEAKAGE_LEVELS), "static_w": static}


def chain_run(entry: dict, where: str) -> ChainRun:
    pattern = field(entry, "pattern", where, str)
    if pattern not in chain.PATTERNS:
        raise RecordError(f"{where}: no data pattern {pattern!r}")
    stages = field(entry, "stages", where, int)
    sources = field(entry, "sources_j", where, dict)
    phases = field(entry, "phases_j", where, dict)

    def levels(key):
        found = field(entry, key, where, list)
        if len(found) != 2 or any(level is not None and not isinstance(level, (int, float)) for level in found):
            raise RecordError(f"{where}: {key} is {found!r}, not two levels")
        return tuple(found)

    halves = field(entry, "halves_j", where, list)
    if len(halves) != 2:
        raise RecordError(f"{where}: halves_j is {halves!r}, not two energies")
    losses = {}
    for item in field(entry, "losses_j", where, list):
        if (not isinstance(item, list) or len(item) != 4 or not isinstance(item[0], int)
                or item[1] not in chain.DEVICE_KINDS or item[2] not in range(4)):
            raise RecordError(f"{where}: a loss {item!r} is not a stage, a kind of device, a phase and an energy")
        losses[(item[0], item[1], item[2])] = number(item[3], f"{where}, losses_j")
    return ChainRun(field(entry, "ramp_s", where), stages, pattern, field(entry, "energy_j", where),
                    {name: field(sources, name, where) for name in sources}, field(entry, "charge_c", where),
                    {name: tuple(number(share, f"{where}, {name}") for share in shares)
                     for name, shares in phases.items()},
                    levels("residuals_wait_v"), None, levels("residuals_recovery_v"),
                    tuple(number(half, f"{where}, halves_j") for half in halves), losses)


def kit_run(entry: dict, width: int, where: str) -> chain.KitRun:
    words = [record.tag_bits(word, width, where) for word in field(entry, "words", where, list)]
    energies = [number(value, f"{where}, energies_j") for value in field(entry, "energies_j", where, list)]
    if len(words) < 2 or len(energies) != len(words) - 1:
        raise RecordError(f"{where}: {len(words)} words of the kit gate and {len(energies)} energies")
    return chain.KitRun(field(entry, "ramp_s", where), tuple(words), tuple(energies))


def load(path: Path, spec: CellSpec, netlist: Path, kit_paths: list[Path] | None = None) -> tuple[CellEnergy, dict]:
    """The sweep of an energy record as a CellEnergy, and the record; a record of another netlist of the cell
    or of its kit gate, of another window or seed, a missing run or a garbled value raises RecordError."""
    found = record.read(path, record.ENERGY, ("cell", "corner", "netlist", "kit", "first_ramp_ns", "patterns",
                                              "ramps_s", "pattern_ramps_s", "runs", "kit_runs", "chain_failures",
                                              "window_cycles", "seed", "static_levels", "static_w", "devices"))
    where = str(path)
    if found["cell"] != spec.name:
        raise RecordError(f"{path}: a record of {found['cell']}, not of {spec.name}")
    record.check_netlist(found["netlist"], netlist, where)
    kit = field(found["kit"], "cell", where, str)
    if kit_paths is not None:
        entries = field(found["kit"], "netlists", where, list)
        if len(entries) != len(kit_paths):
            raise RecordError(f"{where}: {len(entries)} kit netlists, not {len(kit_paths)}")
        for entry, kit_path in zip(entries, kit_paths):
            record.check_netlist(entry, kit_path, where)
    if (found["window_cycles"], found["seed"]) != (chain.WINDOW_CYCLES, chain.SEED):
        raise record.ForeignRecord(f"{where}: made with a window of {found['window_cycles']} cycles and seed "
                                   f"{found['seed']}, not {chain.WINDOW_CYCLES} and {chain.SEED}")
    corner = field(found, "corner", where, dict)
    patterns = tuple(field(found, "patterns", where, list))
    ramps = [number(ramp, f"{where}, ramps_s") for ramp in field(found, "ramps_s", where, list)]
    measured = CellEnergy(spec.name, field(corner, "name", where, str), field(corner, "vdd", where),
                          field(found, "first_ramp_ns", where), ramps, kit_cell=kit, patterns=patterns,
                          pairs=chain.seen_words(spec), rates=chain.change_rates(spec),
                          devices=field(found, "devices", where, int))
    runs = {}
    for index, entry in enumerate(field(found, "runs", where, list)):
        run = chain_run(entry, f"{where} run {index}")
        runs[(run.pattern, run.ramp, run.stages)] = run
    pattern_ramps = field(found, "pattern_ramps_s", where, dict)
    for pattern in patterns:
        own = ramps if pattern == "random" else [number(ramp, f"{where}, pattern_ramps_s")
                                                 for ramp in field(pattern_ramps, pattern, where, list)]
        for ramp in own:
            missing = [stages for stages in (SHORT_CHAIN, LONG_CHAIN) if (pattern, ramp, stages) not in runs]
            if missing:
                raise RecordError(f"{where}: no {pattern} chain of {missing[0]} at T = {ramp * NANO:g} ns")
            measured.chains[(pattern, ramp)] = (runs[(pattern, ramp, SHORT_CHAIN)], runs[(pattern, ramp, LONG_CHAIN)])
    width = len(spec.inputs)
    for index, entry in enumerate(field(found, "kit_runs", where, list)):
        run = kit_run(entry, width, f"{where} kit run {index}")
        measured.kit[run.ramp] = run
    if missing := [ramp_ns for ramp_ns in chain.KIT_RAMPS_NS if measured.kit_run(ramp_ns) is None]:
        raise RecordError(f"{where}: no run of {kit} at T = {missing[0]:g} ns")
    if field(found, "static_levels", where, list) != list(chain.LEAKAGE_LEVELS):
        raise RecordError(f"{where}: static power taken at other levels of PC than {list(chain.LEAKAGE_LEVELS)}")
    for tag, phases in field(found, "static_w", where, dict).items():
        if not isinstance(phases, list) or len(phases) != 4 or any(
                not isinstance(powers, list) or len(powers) != len(chain.LEAKAGE_LEVELS) for powers in phases):
            raise RecordError(f"{where}: the static power of {tag} is {phases!r}, not "
                              f"{len(chain.LEAKAGE_LEVELS)} levels in each of 4 phases")
        measured.static[record.tag_bits(tag, width, where)] = tuple(
            tuple(number(power, f"{where}, static_w") for power in powers) for powers in phases)
    if len(measured.static) != 2 ** width:
        raise RecordError(f"{where}: static power of {len(measured.static)} words, not {2 ** width}")
    return measured, found


def chain_failures(found: dict, where: str) -> list[tuple[float, str]]:
    failures = []
    for entry in field(found, "chain_failures", where, list):
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[1], str):
            raise RecordError(f"{where}: a chain failure {entry!r} is not a ramp and its message")
        failures.append((number(entry[0], f"{where}, chain_failures"), entry[1]))
    return failures


@dataclass
class Recheck:
    """The points of the spec rows simulated once more: per gate energies by (pattern, ramp), kit runs by ramp."""
    gates: dict
    kit: dict

    def slope(self, span: chain.Range, pattern: str) -> float | None:
        if span.slope is None:
            return None
        first, last = span.ramps[0], span.ramps[-1]
        return chain.log_slope((first, self.gates[(pattern, first)]), (last, self.gates[(pattern, last)]))


def recheck(spec: CellSpec, measured: CellEnergy, ranges: dict, netlist: Path, header: str, init: str | None,
            folder: Path, kit_paths: list[Path], driver: Path, workers: int | None = None) -> Recheck:
    """Run again the chains at both ends of each pattern's range, both chains at 10 ns, and the kit gate at
    10 ns, on the given netlist; each gate energy is (E(N2) - E(N1)) / (N2 - N1) as in the sweep."""
    points = {(pattern, ramp) for pattern, span in ranges.items() if span.slope is not None
              for ramp in (span.ramps[0], span.ramps[-1])}
    ten = [ramp for ramp in measured.ramps if abs(ramp * NANO - JUDGED_NS) < 1e-6 * JUDGED_NS]
    points |= {("random", ramp) for ramp in ten}
    vdd = measured.vdd
    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        runs = {(pattern, ramp, stages): pool.submit(
                    chain.simulate_chain, spec, netlist, header, vdd, ramp, stages, pattern,
                    chain.chain_folder(folder, pattern, ramp, stages), init, chain.is_split(pattern, ramp, stages))
                for pattern, ramp in sorted(points) for stages in (LONG_CHAIN, SHORT_CHAIN)}
        words = chain.kit_sequence(spec, chain.kit_inputs(measured.kit_cell, kit_paths[0], Path(folder)))
        kits = {ramp: pool.submit(chain.simulate_kit, measured.kit_cell, kit_paths, driver, header, vdd, ramp, words,
                                  Path(folder) / f"{measured.kit_cell}_{ramp * NANO:.4g}ns", init)
                for ramp in ten}
        gates = {(pattern, ramp): chain.per_gate(runs[(pattern, ramp, SHORT_CHAIN)].result(),
                                                  runs[(pattern, ramp, LONG_CHAIN)].result())
                 for pattern, ramp in points}
        return Recheck(gates, {ramp: job.result() for ramp, job in kits.items()})


@dataclass(frozen=True)
class Job:
    """One cell at one corner: its netlist, its kit gate and the characteriser's shortest working ramp in ns."""
    spec: CellSpec
    corner: Corner
    netlist: Path
    kit: str
    kit_paths: list
    driver: Path
    patterns: tuple
    measured_path: Path
    measured_first: float


def first_ramps(jobs: list[Job], pool, work: Path) -> tuple[dict, dict]:
    """Per job, the first listed ramp from the characteriser's at which random chains of both lengths work,
    with their runs by (pattern, ramp, stages), and the failure of each shorter ramp tried."""
    pending = {index: [ramp for ramp in sorted(RAMPS_NS) if ramp >= job.measured_first * (1 - 1e-9)]
               for index, job in enumerate(jobs)}
    firsts, failures = {}, {index: [] for index in pending}
    while pending:

        # try the next ramp of every job that has none yet, both chains of all of them side by side
        tried = {}
        for index, ramps in pending.items():
            job = jobs[index]
            if not ramps:
                raise RecordError(f"{job.spec.name} at {job.corner.name}: no listed ramp from "
                                  f"{job.measured_first:g} ns up works in a chain with random data")
            ramp = ramps[0] * 1e-9
            header = spice.corner_header(job.corner.process, job.corner.temp)
            folder = work / job.corner.name / job.spec.name
            tried[index] = (ramps[0], {stages: pool.submit(
                chain.simulate_chain, job.spec, job.netlist, header, job.corner.vdd, ramp, stages, "random",
                chain.chain_folder(folder, "random", ramp, stages), spice.kit_init(),
                chain.is_split("random", ramp, stages)) for stages in (LONG_CHAIN, SHORT_CHAIN)})
        for index, (ramp_ns, runs) in tried.items():
            job, found, failure = jobs[index], {}, None
            for stages, run in runs.items():
                try:
                    found[("random", ramp_ns * 1e-9, stages)] = run.result()
                except chain.ChainError as error:
                    failure = failure or str(error)
            if failure is None:
                firsts[index] = (ramp_ns, found)
                del pending[index]
                print(f"sweep: {job.spec.name} at {job.corner.name}: random chains work from T = {ramp_ns:g} ns",
                      flush=True)
            else:
                print(f"sweep: {failure}", flush=True)
                failures[index].append((ramp_ns, failure))
                pending[index] = pending[index][1:]
    return firsts, failures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="run the energy sweep of each logic cell and write its record")
    parser.add_argument("specs", type=Path, nargs="+", help="cell specs, cells/NAME.toml")
    parser.add_argument("--corner", action="append", required=True, help="corner name from the limits file")
    parser.add_argument("--alternating", action="append", default=[], metavar="CELL",
                        help="a cell that is also swept with alternating data; give it once per cell")
    parser.add_argument("--to", type=Path, default=Path("build/energy"), help="folder for CELL_CORNER.json")
    parser.add_argument("--measured", default="build/lib/measured_{corner}.json",
                        help="measurement record of the characteriser, per corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice",
                        help="netlist to simulate, per cell; the kit's netlists are read from its folder")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--work", type=Path, default=Path("build/energy/runs"), help="folder for the runs")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: the core count)")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "glideramp.sim.sweep", *(sys.argv[1:] if argv is None else argv)])

    try:
        corners = read_corners(arguments.limits)
        if missing := [name for name in arguments.corner if name not in corners]:
            raise RecordError(f"{arguments.limits}: no corner {', '.join(missing)}")
        rules = load_rules()

        # read every input before the first run
        jobs = []
        for path in arguments.specs:
            spec = load_spec(path, rules)
            if isinstance(spec, LOGICLESS):
                print(f"sweep: {spec.name} has no logic and no energy sweep")
                continue
            netlist = Path(arguments.netlist.format(cell=spec.name))
            kit, kit_paths, driver = kit_netlists(spec, netlist.parent)
            for kit_path in kit_paths + [driver]:
                record.digest(kit_path, kit_cell_name(kit_path, kit, kit_paths))
            patterns = ("random", "alternating") if spec.name in arguments.alternating else ("random",)
            for name in arguments.corner:
                measured_path = Path(arguments.measured.format(corner=name))
                jobs.append(Job(spec, corners[name], netlist, kit, kit_paths, driver, patterns, measured_path,
                                measured_first_ramp(measured_path, spec, netlist)))
        if unknown := sorted(set(arguments.alternating) - {job.spec.name for job in jobs}):
            raise RecordError(f"no logic cell {', '.join(unknown)} among the specs given")

        # the cells with the most inputs have the longest runs, so they go first
        jobs.sort(key=lambda job: (-len(job.spec.inputs), -len(job.patterns), job.spec.name, job.corner.name))

        # sweep every cell and corner in one pool, each from the first ramp where its random chains work
        with ThreadPoolExecutor(max_workers=arguments.workers or cores()) as pool:
            firsts, failures = first_ramps(jobs, pool, arguments.work)
            collects = {}
            for index, job in enumerate(jobs):
                first, runs = firsts[index]
                header = spice.corner_header(job.corner.process, job.corner.temp)
                folder = arguments.work / job.corner.name / job.spec.name
                collects[index] = chain.start_cell(job.spec, job.corner.name, job.corner.vdd, first, job.netlist,
                                                   header, folder, job.kit, job.kit_paths, job.driver, pool,
                                                   spice.kit_init(), job.patterns, runs)
            bodies = {}
            for index, collect in collects.items():
                job = jobs[index]
                measured = collect()
                bodies[index] = energy_body(job.spec, job.corner, measured, job.netlist, job.kit_paths, job.driver,
                                            job.measured_path, job.measured_first, failures[index], command)
                print(f"sweep: {job.spec.name} at {job.corner.name}: {len(measured.ramps)} ramps from "
                      f"{measured.first_ns:g} ns, {', '.join(job.patterns)} data", flush=True)
    except ValueError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    for index, body in bodies.items():
        path = arguments.to / f"{jobs[index].spec.name}_{jobs[index].corner.name}.json"
        record.write(path, record.ENERGY, body)
        print(f"sweep: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
