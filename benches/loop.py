"""Loop bench: the follower's loop gain from 0.1 V to VDD-0.1 V, one start for every level."""

from bench_io import environment_number, print_command_cpu, run, run_dir
from loop_levels import LEVEL_MARGIN, LevelRun, handover_levels
from loop_post import report

DEVICE = "Xdut vdd 0 inp inm out ibias trim trim trim trim trim trim pd angle_rail"
SWEEP = "dec 20 0.01 100meg"


def main():
    vdd = environment_number("SIGNOFF_VDD")
    temp = environment_number("SIGNOFF_TEMP")
    chain = LevelRun(run_dir(), DEVICE, SWEEP)

    # the references of both switches place the handover windows
    first = chain.measure_first(LEVEL_MARGIN)
    levels = handover_levels(vdd, first.voltage("xdut.vref_lo"), first.voltage("xdut.vref_hi"))
    results = [first] + chain.measure_rest(levels[1:])

    report([(r.level, r.state, r.freq, r.gain) for r in results], vdd, temp)
    print(f"levels = {len(results)}")
    print_command_cpu()


if __name__ == "__main__":
    run(main)
