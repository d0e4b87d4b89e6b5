"""ngspice's CPU time of a bench whose figures the deck prints itself."""

from bench_io import print_cpu, run, run_dir


def main():
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
