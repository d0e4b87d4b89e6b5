"""Model bench: the Verilog-A model's parameters from block runs, then its UGF against the macro's."""

import csv
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from bench_io import (
    ROOT, check_running, environment_number, print_command_cpu, rows, run, run_dir)
from dc_readings import Session, setting, spiceinit
from loop_levels import LevelRun
from anglerail import model as fit
from anglerail.errors import MeasurementError
from anglerail.loopgain import unity_gain
from anglerail.settling import held_from
from anglerail.spiceio import read_complex_sweep, read_wrdata
from anglerail.trim import search

OSDI = ROOT / "build/model/angle_rail.osdi"

# The output stage is biased at the architecture's quiescent current for M25 and M26;
# in the macro the class-AB control sets it.
QUIESCENT = 14e-6
CLOAD = 20e-12
WAKE_TOL = 1e-3
RAIL_GAP = 0.01
OVERDRIVE = 0.4
POLARITY = +1

# a 50 ns start step, as in the loop bench
OPTIONS = """.option noopiter gminsteps=0 srcsteps=0
"""
OPTRAN = "optran 0 0 0 50n 10u 0"


def simulate(name, body, circuit=True, model=False, optran=True):
    """Run one deck in its own folder; return the folder and the log."""
    folder = run_dir() / name
    folder.mkdir(parents=True, exist_ok=True)
    if model and not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; run make model")
    spiceinit(folder, OPTRAN if optran else None, [OSDI] if model else [])
    deck = [f"* angle-rail model bench: {name}"]
    if circuit:
        deck += [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n" + body + "\n.end\n")

    # ngspice's notes on stderr would split the echoed lines, so they go to their own file
    log_path, notes_path = folder / "run.log", folder / "notes.log"
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=notes)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {notes_path}")
    for path in (log_path, notes_path):
        for line in path.read_text(errors="replace").splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise MeasurementError(f"{path}: {line.strip()}")
    return folder, text


# block runs

def block_text(block):
    """Text of the file that defines a block, found through the netlist's includes."""
    netlist = Path(setting("SIGNOFF_NETLIST"))
    pattern = re.compile(rf"^\s*\.subckt\s+{block}\b", re.IGNORECASE | re.MULTILINE)
    text = netlist.read_text(errors="replace")
    if pattern.search(text):
        return text
    for include in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.MULTILINE):
        path = Path(include)
        if path.is_file() and pattern.search(path.read_text(errors="replace")):
            return path.read_text(errors="replace")
    raise MeasurementError(f"the netlist defines no subcircuit {block}")


def miller_capacitors():
    """CM1 + CM2 from the kit's cap_cmim, at the drawn sizes and this corner."""
    text = block_text("ar_output")
    body = text[re.search(r"^\s*\.subckt\s+ar_output\b", text, re.I | re.M).end():]
    body = body[:re.search(r"^\s*\.ends", body, re.M).start()]
    # CG, from gn to vss, is no Miller capacitor; the output stage's AC run holds it
    found = re.findall(r"^\s*(X\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", body, re.M | re.I)
    caps = [(name, params) for name, plus, minus, params in found if "out" in (plus, minus)]
    if len(caps) != 2:
        raise MeasurementError(
            f"ar_output holds {len(caps)} cap_cmim on out, expected CM1 and CM2")

    lines = []
    for index, (name, params) in enumerate(caps):
        lines += [f"{name} c{index} 0 cap_cmim {params.strip()}",
                  f"Vc{index} c{index} 0 dc 0 ac 1"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(caps)):
        lines += [f"let re = real(i(Vc{index}))", f"let im = imag(i(Vc{index}))",
                  f'echo "cap {index} $&re $&im"']
    lines.append(".endc")
    _, log = simulate("capacitors", "\n".join(lines))
    found = rows(log, "cap", 3)
    if not np.array_equal(found[:, 0], np.arange(len(caps))):
        raise MeasurementError(f"the capacitor run gave {len(found)} lines for {len(caps)}")
    return sum(fit.capacitance(1e6, complex(re, im)) for _, re, im in found)


def output_stage(vdd, cc):
    """Quiescent gate voltages, rail resistances and the second pole of ar_output."""
    body = f"""
Vdd vdd 0 {vdd}
Vout out 0 {vdd / 2}
Vgp gp 0 {vdd}
Vgn gn 0 0
Xoutput vdd 0 gp gn out vdd 0 ar_output
.control
dc Vgn 0.1 {vdd / 2} 2m
wrdata sweep_n i(Vout)
alter Vgn dc=0
dc Vgp {vdd / 2} {vdd - 0.1} 2m
wrdata sweep_p i(Vout)
alter Vgp dc=0
alter Vout dc={vdd - RAIL_GAP}
op
echo "source $&i(Vout)"
alter Vgp dc={vdd}
alter Vgn dc={vdd}
alter Vout dc={RAIL_GAP}
op
echo "sink $&i(Vout)"
.endc"""
    folder, log = simulate("output_dc", body, optran=False)

    # powered down: the clamps hold the gates, the bench holds out at each rail
    body = f"""
Vdd vdd 0 {vdd}
Vout out 0 0
Xoutput vdd 0 gp gn out 0 vdd ar_output
.control
op
echo "off_low $&i(Vout)"
alter Vout dc={vdd}
op
echo "off_high $&i(Vout)"
.endc"""
    _, off_log = simulate("output_off", body, optran=False)
    # ngspice's source current runs into its positive node, out of the macro's pin
    i_off_low = -rows(off_log, "off_low", 1)[0, 0]
    i_off_high = -rows(off_log, "off_high", 1)[0, 0]
    sweep = read_wrdata(folder / "sweep_n", ncols=2)
    gn = fit.quiescent_gate(sweep[:, 0], sweep[:, 1], QUIESCENT)
    sweep = read_wrdata(folder / "sweep_p", ncols=2)
    gp = fit.quiescent_gate(sweep[:, 0], sweep[:, 1], QUIESCENT)
    r_source = fit.rail_resistance(RAIL_GAP, rows(log, "source", 1)[0, 0])
    r_sink = fit.rail_resistance(RAIL_GAP, rows(log, "sink", 1)[0, 0])

    # Both gates take half the drive current, as the class-AB control ties them. The
    # inductor holds the output's DC level and lets it move above a few hertz.
    body = f"""
Vdd vdd 0 {vdd}
Vgp gpb 0 {gp}
Rgp gpb gp 1g
Vgn gnb 0 {gn}
Rgn gnb gn 1g
Vmid mid 0 {vdd / 2}
Lhold mid out 1meg
Cload out 0 {CLOAD}
Ip 0 gp dc 0 ac 0.5
In 0 gn dc 0 ac 0.5
Xoutput vdd 0 gp gn out vdd 0 ar_output
.control
ac dec 20 20k 30meg
wrdata pole v(out)
.endc"""
    # a start by transient would never charge the inductor and the 1 Gohm gates
    folder, _ = simulate("output_ac", body, optran=False)
    freq, v_out = read_complex_sweep(folder / "pole")
    fp2, fz, gain = fit.second_pole(freq, v_out, cc)
    return dict(gp=gp, gn=gn, r_source=r_source, r_sink=r_sink, fp2=fp2, fz=fz, gain=gain,
                i_off_low=i_off_low, i_off_high=i_off_high)


def bias_wake(vdd):
    """tau_wake: a copy of the PMOS tail comes back after pd falls, ar_bias alone."""
    edge = 2e-6
    body = f"""
Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vpd pd 0 pwl(0 {vdd} {edge} {vdd} {edge + 10e-9} 0)
Xbias vdd 0 ibias bp_tail vref_hi vref_lo bp_casc bn_casc bn pd pdb pdbt rdy rdyb tp ar_bias
Ctp tp 0 1p
Xcopy tail bp_tail vdd vdd sg13_hv_pmos w=32u l=4u ng=4
Vtail tail 0 {vdd / 2}
.control
tran 5n 20u
wrdata tail i(Vtail)
.endc"""
    folder, _ = simulate("bias_wake", body, optran=False)
    record = read_wrdata(folder / "tail", ncols=2)
    return fit.wake_time_constant(record[:, 0], record[:, 1], edge)


def wake_time(device, name, vdd, card="", model=False):
    """Time from the pd edge until out stays within 1 mV, upward from 0.1 V."""
    down, move, wake, stop = 10e-6, 15e-6, 40e-6, 80e-6
    body = f"""
Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vin src 0 pwl(0 0.1 {move} 0.1 {move + 10e-9} {vdd - 0.1})
Rin src inp 1k
Vpd pd 0 pwl(0 0 {down} 0 {down + 10e-9} {vdd} {wake} {vdd} {wake + 10e-9} 0)
{device}
Cload out 0 {CLOAD}
{card}
{OPTIONS}
.control
tran 20n {stop}
wrdata wake v(out)
.endc"""
    folder, _ = simulate(name, body, circuit=not model, model=model)
    record = read_wrdata(folder / "wake", ncols=2)
    t, out = record[:, 0], record[:, 1]
    if abs(out[-1] - (vdd - 0.1)) > 10e-3:
        raise MeasurementError(f"{name}: out ends at {out[-1]:.4f} V after the wake")
    result = held_from(t, np.abs(out - out[-1]) <= WAKE_TOL, wake)
    if not result.settled:
        raise MeasurementError(f"{name}: out does not settle after the wake")
    return result.time


def input_stage(vdd, levels, gp, gn):
    """gm of both pairs at each table level, and the summing circuit's slew currents."""
    lines = [f"""
.param level={vdd / 2} vd=0
Vdd vdd 0 {vdd}
Iib 0 ibias dc 2u
Vinp inp 0 dc {{level+vd/2}} ac 0.5
Vinm inm 0 dc {{level-vd/2}} ac 0.5 180
Xbias vdd 0 ibias bp_tail vref_hi vref_lo bp_casc bn_casc bn 0 pdb pdbt rdy rdyb tp ar_bias
Xinput vdd 0 inp inm nd1i nd2i pd1i pd2i bn bp_tail vref_hi vref_lo tp ar_input
Vnd1 nd1 nd1i 0
Vnd2 nd2 nd2i 0
Vpd1 pd1i pd1 0
Vpd2 pd2i pd2 0
Xsumming vdd 0 nd1 nd2 pd1 pd2 gp gn bn bp_tail bp_casc bn_casc rdy rdyb ar_summing
Vgp gp 0 {gp}
Vgn gn 0 {gn}
{OPTIONS}
.control"""]
    for index, level in enumerate(levels):
        lines += [f"alterparam level = {level:.6f}", "reset", "ac lin 1 1k 1k",
                  "let dn = real(i(Vnd2) - i(Vnd1))", "let dp = real(i(Vpd2) - i(Vpd1))",
                  f'echo "gm {index} {level:.6f} $&dn $&dp"']
    for index, vd in enumerate((0, OVERDRIVE, -OVERDRIVE)):
        lines += [f"alterparam level = {vdd / 2:.6f}", f"alterparam vd = {vd}", "reset", "op",
                  "let drive = -(i(Vgp) + i(Vgn))", f'echo "drive {index} {vd} $&drive"']
    lines.append(".endc")
    _, log = simulate("input", "\n".join(lines))

    table = rows(log, "gm", 4)
    if not np.array_equal(table[:, 0], np.arange(len(levels))):
        raise MeasurementError(f"input run gave {len(table)} gm lines for {len(levels)} levels")
    gm = fit.gm_table(table[:, 1], table[:, 2], table[:, 3])
    drive = rows(log, "drive", 3)
    if not np.array_equal(drive[:, 0], np.arange(3)):
        raise MeasurementError("input run did not give the three overdrive points")
    rise, fall = fit.slew_currents(drive[0, 2], drive[1, 2], drive[2, 2])
    return gm, rise, fall


def tester():
    """Offset at code 0 and the error per unit each sign, from the tester procedure."""
    with Session("tester") as session:
        result = search(session.read, POLARITY)
        offset0, clear, set_ = fit.trim_shifts(session.read(0), session.read(31),
                                               session.read(63))
    return offset0, clear, set_, result


# follower loop gain at every comparison level

# from 10 mHz, below the dominant pole, where the sign of T can be read
SWEEP = "dec 20 0.01 10meg"


def loop_deck(levels, device, extra=""):
    """Loop gain at every level, each after an operating point that prints out."""
    lines = [f"""
.param level={levels[0]}
Vdd vdd 0 {environment_number('SIGNOFF_VDD')}
Iib 0 ibias dc 2u
Vtrim trim 0 0
Vin src 0 {{level}}
Rin src inp 1k
{device}
Vinj inm out dc 0 ac 1
Cload out 0 {CLOAD}
{extra}
{OPTIONS}
.control"""]
    for index, level in enumerate(levels):
        lines += [f"alterparam level = {level:.6f}", "reset", "op",
                  f'echo "level {index} {level:.6f} $&v(out)"',
                  f"ac {SWEEP}", "let gain = -v(out)/v(inm)", f"wrdata loop_{index} gain"]
    lines.append(".endc")
    return "\n".join(lines)


def loop_figures(folder, log, levels):
    """UGF and phase margin at every level, once its output is seen to follow."""
    found = rows(log, "level", 3)
    if not np.array_equal(found[:, 0], np.arange(len(levels))):
        raise MeasurementError(f"{folder}: {len(found)} level lines for {len(levels)} levels")
    for index, level, out in found:
        if abs(level - levels[int(index)]) > 1e-6:
            raise MeasurementError(f"{folder}: level line {index:.0f} at {level} V was not asked for")
        if abs(out - level) > 10e-3:
            raise MeasurementError(
                f"{folder}: level {level:.3f} V, output at {out:.4f} V: not following")

    ugf, pm = [], []
    for index in range(len(levels)):
        freq, gain = read_complex_sweep(folder / f"loop_{index}")
        unity, margin = unity_gain(freq, gain)
        ugf.append(unity)
        pm.append(margin)
    return np.array(ugf), np.array(pm)


def transistor_loop(levels):
    """UGF and phase margin of the macro at the comparison levels, and its supply current.

    Mid-supply is among the levels: a dark floating source or both switches on would show
    there.
    """
    vdd = environment_number("SIGNOFF_VDD")
    device = "Xdut vdd 0 inp inm out ibias trim trim trim trim trim trim trim angle_rail"
    chain = LevelRun(run_dir() / "transistors", device, SWEEP)
    run_levels = np.unique(np.round(np.append(levels, vdd / 2), 6))
    results = [chain.measure_first(run_levels[0])] + chain.measure_rest(run_levels[1:])
    for level, result in zip(run_levels, results):
        if abs(result.state["out"] - level) > 10e-3:
            raise MeasurementError(f"transistors: level {level:.3f} V, output at "
                                   f"{result.state['out']:.4f} V: not following")

    mid = results[int(np.argmin(np.abs(run_levels - vdd / 2)))]
    check_running(mid.state, environment_number("SIGNOFF_TEMP"), f"level {mid.level:.2f} V")
    ugf, pm = [], []
    for level in levels:
        result = results[int(np.argmin(np.abs(run_levels - level)))]
        try:
            unity, margin = unity_gain(result.freq, result.gain)
        except MeasurementError as exc:
            raise MeasurementError(f"transistors: level {level:.3f} V: {exc}") from None
        ugf.append(unity)
        pm.append(margin)
    return np.array(ugf), np.array(pm), mid.supply


def model_loop(levels, card):
    device = "Ndut vdd 0 inp inm out ibias trim trim trim trim trim trim trim armodel"
    folder, log = simulate("model", loop_deck(levels, device, card), circuit=False, model=True)
    return loop_figures(folder, log, levels)


def main():
    vdd = environment_number("SIGNOFF_VDD")
    folder = run_dir()
    table_levels = fit.table_levels(vdd)
    levels = fit.comparison_levels(vdd)

    cc = miller_capacitors()
    output = output_stage(vdd, cc)
    gm, rise, fall = input_stage(vdd, table_levels, output["gp"], output["gn"])
    offset0, shift_clear, shift_set, trim = tester()
    ugf_t, pm_t, idd = transistor_loop(levels)
    tau_wake = bias_wake(vdd)

    params = fit.Parameters(
        level_lo=float(table_levels[0]), level_step=float(table_levels[1] - table_levels[0]),
        gm=tuple(float(value) for value in gm), cc=cc, fp2=output["fp2"],
        isat_rise=rise, isat_fall=fall, offset0=offset0, shift_clear=shift_clear,
        shift_set=shift_set, r_source=output["r_source"], r_sink=output["r_sink"], idd=idd,
        tau_wake=tau_wake, i_off_low=output["i_off_low"], i_off_high=output["i_off_high"])
    card = params.card("armodel")
    (folder / "angle_rail.model").write_text(
        f"* angle-rail model card, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
        "written by benches/model.py\n" + card + "\n")

    # the model alone is cheap, so its own figures keep the 50 mV grid
    grid = fit.grid_levels(vdd)
    model_levels = np.unique(np.concatenate([levels, grid]))
    ugf_all, pm_all = model_loop(model_levels, card)
    compared = np.searchsorted(model_levels, levels)
    ugf_m, pm_m = ugf_all[compared], pm_all[compared]
    ugf_grid = ugf_all[np.searchsorted(model_levels, grid)]
    pm_grid = pm_all[np.searchsorted(model_levels, grid)]

    wake_t = wake_time("Xdut vdd 0 inp out out ibias trim trim trim trim trim trim pd angle_rail",
                       "wake_transistors", vdd)
    wake_m = wake_time("Ndut vdd 0 inp out out ibias trim trim trim trim trim trim pd armodel",
                       "wake_model", vdd, card, model=True)

    result = fit.agreement(levels, ugf_t, ugf_m)
    with open(folder / "levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_v", "ugf_transistor_khz", "pm_transistor_deg",
                         "ugf_model_khz", "pm_model_deg"])
        for row in zip(levels, ugf_t / 1e3, pm_t, ugf_m / 1e3, pm_m):
            writer.writerow([f"{value:.6g}" for value in row])
    with open(folder / "gm_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_v", "gm_total_us"])
        for level, value in zip(table_levels, gm):
            writer.writerow([f"{level:.6g}", f"{value * 1e6:.6g}"])

    print(f"ugf_error_pct = {result.error_pct:.4g}")
    print(f"ugf_error_level_v = {result.level:.3g}")
    print(f"pm_error_max_deg = {np.abs(pm_m - pm_t).max():.4g}")
    print(f"comparison_levels = {len(levels)}")
    print(f"table_points = {len(table_levels)}")
    print(f"gm_min_us = {gm.min() * 1e6:.4g}")
    print(f"gm_max_us = {gm.max() * 1e6:.4g}")
    print(f"cc_pf = {cc * 1e12:.4g}")
    print(f"fp2_mhz = {output['fp2'] / 1e6:.4g}")
    print(f"fz_mhz = {output['fz'] / 1e6:.4g}")
    print(f"slew_rise_v_per_us = {rise / cc / 1e6:.4g}")
    print(f"slew_fall_v_per_us = {fall / cc / 1e6:.4g}")
    print(f"offset0_mv = {offset0 * 1e3:.4g}")
    print(f"step_clear_mv = {shift_clear * 1e3:.4g}")
    print(f"step_set_mv = {shift_set * 1e3:.4g}")
    print(f"trim_code = {trim.code}")
    print(f"model_ugf_min_khz = {ugf_grid.min() / 1e3:.4g}")
    print(f"model_ugf_ratio = {ugf_grid.max() / ugf_grid.min():.4g}")
    print(f"model_pm_min_deg = {pm_grid.min():.4g}")
    print(f"transistor_ugf_min_khz = {ugf_t.min() / 1e3:.4g}")
    print(f"transistor_pm_min_deg = {pm_t.min():.4g}")
    print(f"tau_wake_us = {tau_wake * 1e6:.4g}")
    print(f"off_current_low_na = {output['i_off_low'] * 1e9:.4g}")
    print(f"off_current_high_na = {output['i_off_high'] * 1e9:.4g}")
    print(f"model_wake_us = {wake_m * 1e6:.4g}")
    print(f"transistor_wake_us = {wake_t * 1e6:.4g}")
    print_command_cpu()


if __name__ == "__main__":
    run(main)
