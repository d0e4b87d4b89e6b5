"""Supply current is judged only in the running state, read from the nodes at the end."""

from bench_io import (
    STATE_NODES, check_running, environment_number, print_cpu, run, run_dir, state_line)


def main():
    log = (run_dir() / "run.log").read_text(errors="replace")
    check_running(state_line(log, "state", STATE_NODES), environment_number("SIGNOFF_TEMP"),
                  "end of the supply run")
    print("running_state = 1")
    print_cpu(run_dir())


if __name__ == "__main__":
    run(main)
