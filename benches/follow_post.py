"""Follower error at the end of every stair, on the way up and on the way down."""

from bench_io import print_cpu, run, run_dir, stair_errors
from anglerail.offset import worst_magnitude


def main():
    levels, errors = stair_errors(run_dir(), "follow")
    top = len(errors) // 2
    up, down = errors[:top + 1], errors[top:]

    print(f"error_max_mv = {worst_magnitude(errors) * 1e3:.4g}")
    print(f"error_up_max_mv = {worst_magnitude(up) * 1e3:.4g}")
    print(f"error_down_max_mv = {worst_magnitude(down) * 1e3:.4g}")
    hysteresis = up[::-1] - down
    print(f"hysteresis_max_mv = {worst_magnitude(hysteresis) * 1e3:.4g}")
    print("level_v error_up_mv error_down_mv")
    for level, e_up, e_down in zip(levels[:top + 1], up, down[::-1]):
        print(f"  {level:.2f} {e_up * 1e3:.3f} {e_down * 1e3:.3f}")
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
