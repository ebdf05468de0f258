"""Start-up of the self-biased blocks: the four cases of the start-up deck side by side, then its post."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import command_deck
import measure
import startup_post

CASES = range(4)
# all four cases side by side: with the extracted DAC the two 1 us ramps take about 30 minutes each
WORKERS = 4
LOOP = "foreach case 0 1 2 3"


def run_case(case, folder, header, netlist):
    text = command_deck.from_bench("benches/startup.sp", header, netlist, {LOOP: f"foreach case {case}"})
    return command_deck.run(folder, f"startup_case{case}", text)


def main():
    try:
        folder, vdd, header, netlist = command_deck.corner()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(lambda case: run_case(case, folder, header, netlist), CASES))
        for case, where in zip(CASES, runs):
            record = where / f"startup_case_{case}"
            if not record.is_file():
                raise measure.MeasureError(f"{record} was not written")
            shutil.copy(record, os.path.join(folder, f"startup_case_{case}"))
        startup_post.main(folder, vdd)
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")


if __name__ == "__main__":
    main()
