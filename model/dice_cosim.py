"""Cold start of each mismatched die at each ratio, the logic in Verilator against the cycle model."""

import json
from dataclasses import asdict
from pathlib import Path

import cocotb

from model import cosim
from model.blocks import Blocks, ModelError

TEST = "dice_coldstart"


def cases(dice_path, seeds, ratios):
    return [{"name": TEST, "key": key(seed, ratio), "dice": str(Path(dice_path).resolve()), "seed": seed,
             "ratio": ratio} for seed in seeds for ratio in ratios]


def key(seed, ratio):
    return f"seed{seed:02d}_n{ratio}"


def run(dice_path, seeds, ratios, build_dir, work_dir):
    """Every die at every ratio in one simulator process; the records by key(seed, ratio)."""
    return cosim.simulate(build_dir, "model.dice_cosim", cases(dice_path, seeds, ratios), work_dir)


async def cold_start(dut, blocks, seed, ratio):
    """Enable at a ratio and run until lock rises, the logic gives up, or the cold start's limit passes."""
    tile = cosim.Tile(dut, cosim.cycle_model().Loop(blocks, seed=seed))
    await tile.start()
    await tile.run(2)
    if ratio != 16:
        await tile.settle_write(cosim.RATIO, ratio)
    start = await tile.settle_write(cosim.CTRL, cosim.CTRL_RUN)
    index = await tile.run_until(lambda cycle: cycle.lock or cycle.state == "fail", cosim.COLDSTART_LIMIT)
    last = tile.history[-1]
    record = {"lock_rose": bool(index is not None and last.lock), "state": last.state, "cal_err": last.cal_err,
              "cause": last.cause, "band": last.controls["band"], "trim": last.controls["trim"],
              "icp": last.controls["icp"], "cycles": last.index - start + 1}
    if record["lock_rose"]:
        await tile.run(cosim.LOCK_CYCLES)
        record["lock"] = asdict(tile.lock_result(start, index))
    return record


@cocotb.test()
async def dice_coldstart(dut):
    cosim.start_clock(dut)
    dice = {}
    for case in cosim.case_for(TEST):
        checks = cosim.Checks(case["key"])
        try:
            if case["dice"] not in dice:
                dice[case["dice"]] = json.loads(Path(case["dice"]).read_text())["dice"]
            blocks = Blocks.from_dict(dice[case["dice"]][str(case["seed"])], source=f"seed {case['seed']}")
            record = await cold_start(dut, blocks, case["seed"], case["ratio"])
        except (cosim.CosimError, ModelError, OSError, KeyError, ValueError) as error:
            cosim.save_record(checks.record(failure=f"{type(error).__name__}: {error}"), case["key"])
            continue
        cosim.save_record(checks.record(seed=case["seed"], ratio=case["ratio"], **record), case["key"])
