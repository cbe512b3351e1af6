import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

from figtox.characterise import sequential
from figtox.characterise.combinational import expected, gather, plan, run
from figtox.characterise.corners import CharacterisationError, LIMITS, corners
from figtox.characterise.session import WORK
from figtox.characterise.writer import liberty
from figtox.library import catalogue, template


def longest_first(jobs, estimate=expected):
    """The jobs by estimated work, longest first, so that a worker is never left alone with a long job at the end.
    Jobs of equal estimate keep their order."""
    return sorted(jobs, key=estimate, reverse=True)


def run_all(jobs, workers, work=run):
    """{job name: result}. The first failure stops the jobs that have not started and is raised."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            if error := future.exception():
                pool.shutdown(cancel_futures=True)
                raise error
            results[futures[future].name] = future.result()
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise",
                                     description="Characterise the library's cells in ngspice and write one Liberty file a corner.")
    parser.add_argument("--out", type=Path, default=Path("build/lib"), help="folder of the Liberty files")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"), help="folder of NAME.spice")
    parser.add_argument("--cells", nargs="+", help="cell names (default: every cell with an output)")
    parser.add_argument("--corners", nargs="+", help=f"corner names of {LIMITS} (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once (default: one a core)")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the jobs' decks and logs")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked limits that hold the corners")
    options = parser.parse_args(argv)

    try:
        logic = {cell.name: cell for cell in catalogue.LOGIC}
        registers = {cell.name: cell for cell in catalogue.REGISTERS}
        if unknown := [name for name in options.cells or [] if name not in logic | registers]:
            raise CharacterisationError(f"no cell with outputs is named {', '.join(unknown)}")
        cells = [logic[name] for name in options.cells or logic if name in logic]
        clocked = [registers[name] for name in options.cells or registers if name in registers]
        every = {corner.name: corner for corner in corners(options.limits)}
        if unknown := [name for name in options.corners or [] if name not in every]:
            raise CharacterisationError(f"{options.limits} has no corner {', '.join(unknown)}")
        chosen = [every[name] for name in options.corners] if options.corners else list(every.values())
        if options.jobs < 1:
            raise CharacterisationError("--jobs takes one or more")

        row = template.row()
        started = time.monotonic()
        register_jobs = sequential.plan(clocked, chosen, options.netlists, options.work)
        jobs = plan(cells, chosen, options.netlists, options.work)
        clocked_names = {job.name for job in register_jobs}
        ordered = longest_first(register_jobs + jobs,
                                lambda job: (sequential.expected if job.name in clocked_names else expected)(job))
        results = run_all(ordered, options.jobs, lambda job: (sequential.run if job.name in clocked_names else run)(job))
        found, register_found = gather(jobs, results), sequential.gather(register_jobs, results)
        options.out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            groups = [sequential.register_group(cell, register_found[corner.name][cell.name], cell.sites * row.site * row.height)
                      for cell in clocked]
            path = options.out / f"figtox_{corner.name}.lib"
            path.write_text(liberty(corner, cells, found.get(corner.name, {}), row.site, row.height, catalogue.FILLS,
                                    sequential.templates() if clocked else (), groups))
            print(f"wrote {path}")
        print(f"{len(jobs) + len(register_jobs)} jobs on {options.jobs} workers in {time.monotonic() - started:.1f} s")
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
