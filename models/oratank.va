// Oratank VCO behavioural model

`include "constants.vams"
`include "disciplines.vams"

module oratank_vco(tank_p, tank_n, vtune, band2, band1, band0, trim1, trim0, vss);
    inout tank_p, tank_n, vtune, band2, band1, band0, trim1, trim0, vss;
    electrical tank_p, tank_n, vtune, band2, band1, band0, trim1, trim0, vss;
    electrical coil_mid;

    // Coil
    (* units = "H" *) parameter real l_coil = 0.806e-9 from (0:inf);
    (* units = "Ohm" *) parameter real r_coil = 2 * `M_PI * 2.5e9 * 0.806e-9 / 10 from [0:inf);
    (* units = "F" *) parameter real c_winding = 20e-15 from [0:inf);

    // Tank capacitance
    (* units = "F" *) parameter real c_fixed = 2.6e-12 from (0:inf);
    (* units = "F" *) parameter real c_band0 = 0.13e-12 from [0:inf);
    (* units = "F" *) parameter real c_band1 = 0.26e-12 from [0:inf);
    (* units = "F" *) parameter real c_band2 = 0.52e-12 from [0:inf);
    (* units = "F" *) parameter real c_var_span = 0.6e-12 from [0:inf);
    (* units = "V" *) parameter real v_var = 0.55 from (-inf:inf);
    (* units = "V" *) parameter real v_width = 0.3 from (0:inf);

    // Loss and the cross-coupled pair
    (* units = "S" *) parameter real g_loss = 2e-3 from [0:inf);
    (* units = "A" *) parameter real i_tail = 3.6e-3 from (0:inf);
    (* units = "S" *) parameter real gm = 30e-3 from [0:inf);

    // Common mode and logic pins
    (* units = "V" *) parameter real v_cm = 0.42 from (-inf:inf);
    (* units = "Ohm" *) parameter real r_cm = 1e6 from (0:inf);
    (* units = "V" *) parameter real v_logic = 0.6 from (-inf:inf);

    branch (tank_p, tank_n) tank;
    branch (tank_p, coil_mid) coil_inductance;
    branch (coil_mid, tank_n) coil_resistance;

    real b0, b1, b2, t0, t1;
    real c_tank, i_limit;

    analog begin
        // Decode the band and trim pins
        b0 = V(band0, vss) > v_logic ? 1.0 : 0.0;
        b1 = V(band1, vss) > v_logic ? 1.0 : 0.0;
        b2 = V(band2, vss) > v_logic ? 1.0 : 0.0;
        t0 = V(trim0, vss) > v_logic ? 1.0 : 0.0;
        t1 = V(trim1, vss) > v_logic ? 1.0 : 0.0;

        // Add the tank charge
        c_tank = c_fixed + b0 * c_band0 + b1 * c_band1 + b2 * c_band2
                 - 0.5 * c_var_span * tanh((V(vtune, vss) - v_var) / v_width);
        I(tank) <+ ddt(c_tank * V(tank));

        // Add the core and buffer loss
        I(tank) <+ g_loss * V(tank);

        // Limit the pair current to the tail
        i_limit = i_tail * (0.75 + 0.125 * (2 * t1 + t0));
        I(tank) <+ -i_limit * tanh(gm * V(tank) / i_limit);

        // Add the coil and its winding capacitance
        V(coil_inductance) <+ l_coil * ddt(I(coil_inductance));
        V(coil_resistance) <+ r_coil * I(coil_resistance);
        I(tank_p, vss) <+ ddt(c_winding * V(tank_p, vss));
        I(tank_n, vss) <+ ddt(c_winding * V(tank_n, vss));

        // Hold the common mode
        I(tank_p, vss) <+ (V(tank_p, vss) - v_cm) / r_cm;
        I(tank_n, vss) <+ (V(tank_n, vss) - v_cm) / r_cm;
    end
endmodule
