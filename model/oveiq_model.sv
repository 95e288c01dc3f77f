// ------------------------------------------------------------------------------
// oveiq_model.sv : real-number model of the IQ-sharing RF-DAC
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

package oveiq_sharing;

    localparam int CELLS = 63;

    // ==========================================================================
    // Sharing rule
    // ==========================================================================

    // Magnitude of a 7-bit two's complement code; -64 is a saturated input
    function automatic int magnitude(input int code);
        return (code < 0) ? ((-code > CELLS) ? CELLS : -code) : code;
    endfunction

    // Cells kept by each axis. The smaller magnitude is kept whole and the
    // larger takes what is left; on a tie Q gives way.
    function automatic int kept_i(input int code_i, input int code_q);
        int a_i, a_q;
        a_i = magnitude(code_i);
        a_q = magnitude(code_q);
        return (a_i > a_q && a_i > CELLS - a_q) ? CELLS - a_q : a_i;
    endfunction

    function automatic int kept_q(input int code_i, input int code_q);
        int a_i, a_q;
        a_i = magnitude(code_i);
        a_q = magnitude(code_q);
        return (a_q >= a_i && a_q > CELLS - a_i) ? CELLS - a_i : a_q;
    endfunction

    // Enables of cell k: I fills from cell 0, Q from cell 62
    function automatic bit enable_i(input int kept_i, input int k);
        return k < kept_i;
    endfunction

    function automatic bit enable_q(input int kept_q, input int k);
        return k >= CELLS - kept_q;
    endfunction

    // Allocator outputs of a code pair as {sign_i, sign_q, en_i[62:0], en_q[62:0]}
    function automatic logic [127:0] allocation(input int code_i, input int code_q);
        logic [62:0] enables_i, enables_q;
        for (int k = 0; k < CELLS; k++) begin
            enables_i[k] = enable_i(kept_i(code_i, code_q), k);
            enables_q[k] = enable_q(kept_q(code_i, code_q), k);
        end
        return {code_i < 0, code_q < 0, enables_i, enables_q};
    endfunction

endpackage

// ==============================================================================
// Output of one code pair
// ==============================================================================

// Each cell is a square-wave source of fundamental 2 VDD / pi behind its switch
// resistance and unit capacitor (idle cells hold their bottom plate at ground),
// all joined at the top plate and loaded by the T-match into 50 ohm, after
// L. Chen, "High Efficiency IQ-sharing Transmitter", MSc thesis, Delft University
// of Technology, 2016, section 3.3. Supply power adds the charge-sharing loss of
// each axis's edges, the drivers, the idle cells and the clock path.
//
// Two terms bend amplitude and phase with code. A claimed driver swings its
// capacitor in series with the rest of the array and the top plate, so its edge
// slows as fewer cells share the swing; the edge is taken as a ramp, which keeps
// sin(x)/x of the fundamental and delays it by half the ramp. And an idle cell
// holds its bottom plate through its NMOS alone, while a claimed cell spends half
// of each period on its PMOS and part of it on a switch whose gate is still
// settling, so the array's loss grows with the number of claimed cells.
//
// Left out: settling after a code change, supply bounce, the clock path's delay
// against code, harmonics beyond the charge-sharing loss, and the switch
// resistance's change with current.

module oveiq_model;

    import oveiq_sharing::*;

    localparam real PI     = 3.14159265358979;
    localparam real R_LOAD = 50.0;

    // Cells: switch to ground, switch to the supply, unit capacitor, driver energy
    real r_down [CELLS];
    real r_up   [CELLS];
    real cu     [CELLS];
    real energy [CELLS];

    // Supply, carrier and the rest of the core
    real vdd, frequency, p_clock, p_idle, c_top;
    real skew_pos_pos, skew_neg_neg, skew_pos_neg, skew_neg_pos;

    // Claimed cell: ramp of a driver with no load, the resistance through which
    // it slews its load, and its switch resistance over the static mean of both
    real edge_time, slew_resistance, switching_ratio;

    // T-match: series L and its loss, shunt C, series L to the load and its loss
    real l_series, r_series, c_shunt, l_load, r_load;

    // Scalars as "name value", cells as "cell k r_down r_up cu energy"
    task automatic load_parameters(input string path);
        int file, k, count;
        logic [8*24-1:0] name;
        real value, down, up, c, e, unset;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);

        // Every value must be given, so each starts as NaN and is checked after reading
        unset = $bitstoreal(64'h7ff8000000000000);
        vdd = unset; frequency = unset; p_clock = unset; p_idle = unset;
        c_top = unset; c_shunt = unset; l_series = unset; r_series = unset;
        l_load = unset; r_load = unset; edge_time = unset; slew_resistance = unset; switching_ratio = unset;
        skew_pos_pos = unset; skew_neg_neg = unset; skew_pos_neg = unset; skew_neg_pos = unset;
        for (k = 0; k < CELLS; k++) cu[k] = unset;

        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            if (name == "cell") begin
                count = $fscanf(file, "%d %f %f %f %f", k, down, up, c, e);
                if (count != 5 || k < 0 || k >= CELLS) $fatal(1, "model: bad cell line in %s", path);
                if (cu[k] == cu[k]) $fatal(1, "model: cell %0d twice in %s", k, path);
                r_down[k] = down; r_up[k] = up; cu[k] = c; energy[k] = e;
            end else begin
                count = $fscanf(file, "%f", value);
                if (count != 1) $fatal(1, "model: no value for %s in %s", name, path);
                case (name)
                    "vdd":             vdd = value;
                    "frequency":       frequency = value;
                    "p_clock":         p_clock = value;
                    "p_idle":          p_idle = value;
                    "c_top":           c_top = value;
                    "c_shunt":         c_shunt = value;
                    "l_series":        l_series = value;
                    "r_series":        r_series = value;
                    "l_load":          l_load = value;
                    "r_load":          r_load = value;
                    "edge_time":       edge_time = value;
                    "slew_resistance": slew_resistance = value;
                    "switching_ratio": switching_ratio = value;
                    "skew_pos_pos":    skew_pos_pos = value;
                    "skew_neg_neg":    skew_neg_neg = value;
                    "skew_pos_neg":    skew_pos_neg = value;
                    "skew_neg_pos":    skew_neg_pos = value;
                    default:           $fatal(1, "model: unknown parameter %s", name);
                endcase
            end
        end
        $fclose(file);

        require("vdd", vdd, path);
        require("frequency", frequency, path);
        require("p_clock", p_clock, path);
        require("p_idle", p_idle, path);
        require("c_top", c_top, path);
        require("c_shunt", c_shunt, path);
        require("l_series", l_series, path);
        require("r_series", r_series, path);
        require("l_load", l_load, path);
        require("r_load", r_load, path);
        require("edge_time", edge_time, path);
        require("slew_resistance", slew_resistance, path);
        require("switching_ratio", switching_ratio, path);
        require("skew_pos_pos", skew_pos_pos, path);
        require("skew_neg_neg", skew_neg_neg, path);
        require("skew_pos_neg", skew_pos_neg, path);
        require("skew_neg_pos", skew_neg_pos, path);
        for (k = 0; k < CELLS; k++)
            if (cu[k] != cu[k]) $fatal(1, "model: no cell %0d in %s", k, path);
        if (edge_time < 0.0 || slew_resistance < 0.0 || switching_ratio <= 0.0)
            $fatal(1, "model: edge_time, slew_resistance or switching_ratio out of range in %s", path);
        prepare();
    endtask

    task automatic require(input string name, input real value, input string path);
        if (value != value) $fatal(1, "model: no %s in %s", name, path);
    endtask

    // Impedance of the T-match at the carrier, and the array's admittance with every cell idle
    real c_array, idle_re, idle_im;
    real z_line_re, z_line_im, z_shunt_re, z_shunt_im, z_branch_re, z_branch_im;

    // For each axis (I, Q) and count of claimed cells: the switched capacitance,
    // the sums over the claimed cells of F y (source gain), conj(F) y and |F|^2 y
    // (source power) with F the edge factor of each, the claimed cells'
    // admittance above their idle one, and their driver power
    real axis_c        [2][CELLS+1];
    real axis_gain_re  [2][CELLS+1];
    real axis_gain_im  [2][CELLS+1];
    real axis_conj_re  [2][CELLS+1];
    real axis_conj_im  [2][CELLS+1];
    real axis_power_re [2][CELLS+1];
    real axis_extra_re [2][CELLS+1];
    real axis_extra_im [2][CELLS+1];
    real axis_drivers  [2][CELLS+1];

    task automatic prepare();
        real omega, d, y_re, y_im, claimed_re, claimed_im, t, f_re, f_im;
        real gain_re, gain_im, conj_re, conj_im, power_re, extra_re, extra_im, drivers, c_axis;
        int k;
        omega = 2.0 * PI * frequency;

        c_array = c_top;
        idle_re = 0.0;
        idle_im = omega * c_top;
        for (k = 0; k < CELLS; k++) begin
            c_array += cu[k];
            cell_admittance(omega, cu[k], r_down[k], y_re, y_im);
            idle_re += y_re;
            idle_im += y_im;
        end

        // I claims cells from 0 up, Q from 62 down
        for (int axis = 0; axis < 2; axis++) begin
            for (int count = 0; count <= CELLS; count++) begin
                c_axis = 0.0;
                for (int j = 0; j < count; j++) c_axis += cu[axis == 0 ? j : CELLS - 1 - j];
                gain_re = 0.0; gain_im = 0.0; conj_re = 0.0; conj_im = 0.0; power_re = 0.0;
                extra_re = 0.0; extra_im = 0.0; drivers = 0.0;
                for (int j = 0; j < count; j++) begin
                    k = axis == 0 ? j : CELLS - 1 - j;

                    // y = 1 / (r + 1 / (j w cu)), r of a claimed cell from both switches
                    cell_admittance(omega, cu[k], switching_ratio * 0.5 * (r_down[k] + r_up[k]), claimed_re, claimed_im);
                    cell_admittance(omega, cu[k], r_down[k], y_re, y_im);
                    t = edge_ramp(cu[k], c_axis);
                    edge_factor(t, f_re, f_im);
                    gain_re += f_re * claimed_re - f_im * claimed_im;
                    gain_im += f_re * claimed_im + f_im * claimed_re;
                    conj_re += f_re * claimed_re + f_im * claimed_im;
                    conj_im += f_re * claimed_im - f_im * claimed_re;
                    power_re += magnitude2(f_re, f_im) * claimed_re;
                    extra_re += claimed_re - y_re;
                    extra_im += claimed_im - y_im;
                    drivers += energy[k] * frequency;
                end
                axis_c[axis][count] = c_axis;
                axis_gain_re[axis][count] = gain_re;
                axis_gain_im[axis][count] = gain_im;
                axis_conj_re[axis][count] = conj_re;
                axis_conj_im[axis][count] = conj_im;
                axis_power_re[axis][count] = power_re;
                axis_extra_re[axis][count] = extra_re;
                axis_extra_im[axis][count] = extra_im;
                axis_drivers[axis][count] = drivers;
            end
        end

        // Load branch, shunt node and the series inductor from the top plate
        z_branch_re = r_load + R_LOAD;
        z_branch_im = omega * l_load;
        d = magnitude2(z_branch_re, z_branch_im);
        y_re = z_branch_re / d;
        y_im = -z_branch_im / d + omega * c_shunt;
        d = magnitude2(y_re, y_im);
        z_shunt_re = y_re / d;
        z_shunt_im = -y_im / d;
        z_line_re = r_series + z_shunt_re;
        z_line_im = omega * l_series + z_shunt_im;
    endtask

    task automatic cell_admittance(input real omega, input real c, input real r,
                                   output real y_re, output real y_im);
        real d;
        d = 1.0 + (omega * c * r) ** 2;
        y_re = (omega * c) ** 2 * r / d;
        y_im = omega * c / d;
    endtask

    // Complex helpers on (re, im) pairs
    function automatic real magnitude2(input real re, input real im);
        return re * re + im * im;
    endfunction

    // ==========================================================================
    // Bottom-plate edge
    // ==========================================================================

    // Ramp time of a claimed cell's bottom plate: its capacitor in series with
    // the rest of the array and the top plate, charged by the slewing driver
    function automatic real edge_ramp(input real c_cell, input real c_axis);
        real c_load;
        c_load = c_cell * (c_array - c_axis) / c_array;
        return edge_time + slew_resistance * c_load;
    endfunction

    // Fundamental of a ramp of t against the ideal square wave: sin(x)/x, delayed by t/2
    task automatic edge_factor(input real t, output real f_re, output real f_im);
        real x, a;
        x = PI * frequency * t;
        a = (x > 0.0) ? $sin(x) / x : 1.0;
        f_re = a * $cos(x);
        f_im = -a * $sin(x);
    endtask

    // ==========================================================================
    // Load and supply
    // ==========================================================================

    // Load voltage phasor (V, peak), output and supply power (W)
    task automatic evaluate(input int code_i, input int code_q,
                            output real out_re, output real out_im,
                            output real p_out, output real p_supply);
        int cells_i, cells_q;
        bit negative_i, negative_q;
        real source, angle_i, angle_q, skew, d, c_i, c_q;
        real drive_i_re, drive_i_im, drive_q_re, drive_q_im;
        real norton_re, norton_im, total_re, total_im;
        real top_re, top_im, line_re, line_im, mid_re, mid_im;
        real p_fundamental, p_sharing;

        cells_i = kept_i(code_i, code_q);
        cells_q = kept_q(code_i, code_q);
        negative_i = code_i < 0;
        negative_q = code_q < 0;

        // Axis phases: I at 0 deg, Q at -90 deg less the clock path's skew
        case ({negative_i, negative_q})
            2'b00:   skew = skew_pos_pos;
            2'b11:   skew = skew_neg_neg;
            2'b01:   skew = skew_pos_neg;
            default: skew = skew_neg_pos;
        endcase
        source = 2.0 * vdd / PI;
        angle_i = negative_i ? PI : 0.0;
        angle_q = -PI / 2.0 - skew * PI / 180.0 + (negative_q ? PI : 0.0);
        drive_i_re = source * $cos(angle_i);
        drive_i_im = source * $sin(angle_i);
        drive_q_re = source * $cos(angle_q);
        drive_q_im = source * $sin(angle_q);

        // Norton source of the array, loaded by the array and the T-match
        norton_re = drive_i_re * axis_gain_re[0][cells_i] - drive_i_im * axis_gain_im[0][cells_i]
                    + drive_q_re * axis_gain_re[1][cells_q] - drive_q_im * axis_gain_im[1][cells_q];
        norton_im = drive_i_re * axis_gain_im[0][cells_i] + drive_i_im * axis_gain_re[0][cells_i]
                    + drive_q_re * axis_gain_im[1][cells_q] + drive_q_im * axis_gain_re[1][cells_q];
        d = magnitude2(z_line_re, z_line_im);
        total_re = idle_re + axis_extra_re[0][cells_i] + axis_extra_re[1][cells_q] + z_line_re / d;
        total_im = idle_im + axis_extra_im[0][cells_i] + axis_extra_im[1][cells_q] - z_line_im / d;

        // Top plate, line current, shunt node and load
        d = magnitude2(total_re, total_im);
        top_re = (norton_re * total_re + norton_im * total_im) / d;
        top_im = (norton_im * total_re - norton_re * total_im) / d;
        d = magnitude2(z_line_re, z_line_im);
        line_re = (top_re * z_line_re + top_im * z_line_im) / d;
        line_im = (top_im * z_line_re - top_re * z_line_im) / d;
        mid_re = line_re * z_shunt_re - line_im * z_shunt_im;
        mid_im = line_re * z_shunt_im + line_im * z_shunt_re;
        d = magnitude2(z_branch_re, z_branch_im);
        out_re = R_LOAD * (mid_re * z_branch_re + mid_im * z_branch_im) / d;
        out_im = R_LOAD * (mid_im * z_branch_re - mid_re * z_branch_im) / d;
        p_out = magnitude2(out_re, out_im) / (2.0 * R_LOAD);

        // Fundamental power of the sources: Re{conj(v F) (v F - top) y} / 2 over the claimed cells
        p_fundamental = 0.5 * (fundamental(drive_i_re, drive_i_im, top_re, top_im, axis_power_re[0][cells_i],
                                           axis_conj_re[0][cells_i], axis_conj_im[0][cells_i])
                               + fundamental(drive_q_re, drive_q_im, top_re, top_im, axis_power_re[1][cells_q],
                                             axis_conj_re[1][cells_q], axis_conj_im[1][cells_q]));

        // Charge sharing at each edge of each axis, the rest of the array in series
        c_i = axis_c[0][cells_i];
        c_q = axis_c[1][cells_q];
        p_sharing = frequency * vdd * vdd
                    * (c_i * (c_array - c_i) + c_q * (c_array - c_q)) / c_array;

        p_supply = p_fundamental + p_sharing + axis_drivers[0][cells_i] + axis_drivers[1][cells_q]
                   + p_idle + p_clock;
    endtask

    // Re{|v|^2 sum |F|^2 y - conj(v) top sum conj(F) y}
    function automatic real fundamental(input real drive_re, input real drive_im,
                                        input real top_re, input real top_im,
                                        input real power_re, input real conj_re, input real conj_im);
        real product_re, product_im;
        product_re = drive_re * top_re + drive_im * top_im;
        product_im = drive_re * top_im - drive_im * top_re;
        return magnitude2(drive_re, drive_im) * power_re - (product_re * conj_re - product_im * conj_im);
    endfunction

endmodule
