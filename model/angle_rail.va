// angle-rail behavioural model

`include "disciplines.vams"
`include "constants.vams"

// weight of table point k at table position u: linear between neighbours
`define HAT(k) max(0.0, 1.0 - abs(u - (k)))

// trim pin as a 0 or 1, switching at half the supply
`define BIT(pin) 0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / v_logic))

// smooth ramp max(0, x), rounded over v_soft
`define RAMP(x) (((x) > 40.0 * v_soft) ? (x) : v_soft * ln(1.0 + exp((x) / v_soft)))

module angle_rail(vdd, vss, inp, inm, out, ibias, trim0, trim1, trim2, trim3, trim4, trim5, pd);
inout vdd, vss, inp, inm, out, ibias, trim0, trim1, trim2, trim3, trim4, trim5, pd;
electrical vdd, vss, inp, inm, out, ibias, trim0, trim1, trim2, trim3, trim4, trim5, pd;
electrical integ, pole, bias;

// gm_total of both input pairs against input level, ar_input with the summing circuit as its load
parameter real level_lo = 0.1;
parameter real level_step = 0.1 from (0:inf);
parameter real gm_00 = 16e-6 from [0:inf);
parameter real gm_01 = 16e-6 from [0:inf);
parameter real gm_02 = 16e-6 from [0:inf);
parameter real gm_03 = 16e-6 from [0:inf);
parameter real gm_04 = 16e-6 from [0:inf);
parameter real gm_05 = 16e-6 from [0:inf);
parameter real gm_06 = 16e-6 from [0:inf);
parameter real gm_07 = 16e-6 from [0:inf);
parameter real gm_08 = 16e-6 from [0:inf);
parameter real gm_09 = 16e-6 from [0:inf);
parameter real gm_10 = 16e-6 from [0:inf);
parameter real gm_11 = 16e-6 from [0:inf);
parameter real gm_12 = 16e-6 from [0:inf);
parameter real gm_13 = 16e-6 from [0:inf);
parameter real gm_14 = 16e-6 from [0:inf);
parameter real gm_15 = 16e-6 from [0:inf);
parameter real gm_16 = 16e-6 from [0:inf);
parameter real gm_17 = 16e-6 from [0:inf);
parameter real gm_18 = 16e-6 from [0:inf);
parameter real gm_19 = 16e-6 from [0:inf);
parameter real gm_20 = 16e-6 from [0:inf);
parameter real gm_21 = 16e-6 from [0:inf);
parameter real gm_22 = 16e-6 from [0:inf);
parameter real gm_23 = 16e-6 from [0:inf);
parameter real gm_24 = 16e-6 from [0:inf);

// CM1 + CM2, the kit's cap_cmim at the corner
parameter real cc = 2.5e-12 from (0:inf);

// second pole, ar_output's gm and gate capacitance with the 20 pF load
parameter real fp2 = 3e6 from (0:inf);

// output current of the summing circuit at full overdrive, each direction
parameter real isat_rise = 4e-6 from (0:inf);
parameter real isat_fall = 4e-6 from (0:inf);

// follower error at code 0, and its change per trim unit with trim5 low and high,
// from the tester procedure on the macro
parameter real offset0 = 0.0;
parameter real shift_clear = 0.5e-3;
parameter real shift_set = -0.5e-3;

// output resistance against each rail, ar_output with its gates at the far rail
parameter real r_source = 100 from (0:inf);
parameter real r_sink = 100 from (0:inf);

// supply current at mid-supply, from the tester procedure's run
parameter real idd = 40e-6 from [0:inf);

// bias state after a wake, a tail copy's current in a block run of ar_bias
parameter real tau_wake = 1e-6 from (0:inf);

// current into out in power-down with out at vss and at vdd, ar_output with its gates
// clamped
parameter real i_off_low = 0.0;
parameter real i_off_high = 0.0;

// Not fitted: a DC gain that keeps the integrator node defined at DC (the follower
// error it adds is 1/a0 of the output level), the rounding of the rails and of the
// trim inputs, and a resistor that stands for the ibias diode (1 V at 2 uA).
parameter real a0 = 1e6 from (1:inf);
parameter real v_soft = 0.01 from (0:inf);
parameter real v_logic = 0.02 from (0:inf);
parameter real r_ibias = 5e5 from (0:inf);

real u, gm, magnitude, sign, error, vd, i_gm, supply, x, target, r_out, b, level;

analog begin
    // bias state: tau_wake db/dt = 1 - pd - b
    I(bias, vss) <+ 1e-6 * (V(bias, vss) - (1.0 - `BIT(pd)) + ddt(tau_wake * V(bias, vss)));
    b = min(max(V(bias, vss), 0.0), 1.0);

    // gm at the input level
    u = min(max((V(inp, vss) - level_lo) / level_step, 0.0), 24.0);
    gm = 0.0
           + gm_00 * `HAT(0)
           + gm_01 * `HAT(1)
           + gm_02 * `HAT(2)
           + gm_03 * `HAT(3)
           + gm_04 * `HAT(4)
           + gm_05 * `HAT(5)
           + gm_06 * `HAT(6)
           + gm_07 * `HAT(7)
           + gm_08 * `HAT(8)
           + gm_09 * `HAT(9)
           + gm_10 * `HAT(10)
           + gm_11 * `HAT(11)
           + gm_12 * `HAT(12)
           + gm_13 * `HAT(13)
           + gm_14 * `HAT(14)
           + gm_15 * `HAT(15)
           + gm_16 * `HAT(16)
           + gm_17 * `HAT(17)
           + gm_18 * `HAT(18)
           + gm_19 * `HAT(19)
           + gm_20 * `HAT(20)
           + gm_21 * `HAT(21)
           + gm_22 * `HAT(22)
           + gm_23 * `HAT(23)
           + gm_24 * `HAT(24);

    // offset and sign-magnitude trim
    magnitude = `BIT(trim0) + 2.0 * `BIT(trim1) + 4.0 * `BIT(trim2)
                + 8.0 * `BIT(trim3) + 16.0 * `BIT(trim4);
    sign = `BIT(trim5);
    error = offset0 + magnitude * (sign * shift_set + (1.0 - sign) * shift_clear);

    // transconductor, tanh-limited at its slew current
    vd = V(inp, inm) + error;
    if (vd >= 0.0)
        i_gm = b * isat_rise * tanh(gm * vd / isat_rise);
    else
        i_gm = b * isat_fall * tanh(gm * vd / isat_fall);

    // Miller integrator: cc dV/dt = i_gm
    // The clamp keeps the node within 0.1 V of the rails, as the gates are in the
    // circuit, so that the output leaves a rail without a long recovery.
    supply = V(vdd, vss);
    I(integ, vss) <+ -i_gm + b * gm / a0 * V(integ, vss) + ddt(cc * V(integ, vss));
    // Powered down, the node follows the held output, so that a wake starts from there.
    I(integ, vss) <+ 1e-6 * (1.0 - b) * V(integ, out);
    I(integ, vss) <+ 1e-3 * (`RAMP(V(integ, vss) - supply - 0.1) - `RAMP(-V(integ, vss) - 0.1));

    // second pole
    I(pole, vss) <+ 1e-6 * (V(pole, vss) - V(integ, vss) + ddt(V(pole, vss)) / (`M_TWO_PI * fp2));

    // soft rails and output resistance
    x = V(pole, vss);
    target = x - `RAMP(x - supply) + `RAMP(-x);
    if (target >= V(out, vss))
        r_out = r_source;
    else
        r_out = r_sink;
    I(out, vss) <+ b * (V(out, vss) - target) / r_out;

    // leakage with the output stage off
    level = V(out, vss) / max(supply, v_soft);
    I(out, vss) <+ (1.0 - b) * (i_off_low + (i_off_high - i_off_low) * level);

    // supply and bias pins
    I(vdd, vss) <+ b * idd;
    I(ibias, vss) <+ V(ibias, vss) / r_ibias;
end

endmodule
