// Corner parameters of the real-number model, read from a file of name and value lines.
`timescale 1ps/1fs
package model_parameters;

    // VCO, at band 0 and 31 and at vlo 0.33, 0.37 and 0.41 V
    real vlo_points[3] = '{0.33, 0.37, 0.41};
    real f_band0[3];
    real f_band31[3];
    real i_band0[3];
    real i_band31[3];
    real i_idle;                 // VCO not oscillating, at 0.33 V
    real push_fast;              // Hz/V, before the bias nodes settle
    real tau_push;               // settling of the bias nodes

    // CONVERTER
    real rout_module[5];         // each module alone at a 2.44 GHz LO
    real rout_full_low;          // whole converter at a 2.2 GHz LO
    real rout_full_high;         // whole converter at a 2.7 GHz LO
    real c_out;
    real ripple_factor;          // ripple pp against I / (c_out f_lo)

    // COMPARATORS
    real trip_lo_rise, trip_lo_fall, trip_hi_rise, trip_hi_fall;
    real tau_filter;

    // START-UP
    real i_pre_low, i_pre_high;  // at 0.15 and 0.30 V
    real v_detect;               // precharge stops, at vref_lo 0.345 V
    real v_restart;              // precharge starts again
    real t_kick;
    real t_build;                // time constant of the swing after the kick

    localparam int COUNT = 35;
    localparam real REF_LO = 0.345;    // block bench references
    localparam real REF_HI = 0.395;
    localparam real F_CONVERTER = 2.44e9;

    // Every divider stage rests in precharge while en is low, so the first LO edges pass
    // straight through: in the loop bench I follows the kick by one to two LO cycles and LO/16
    // by one to three, at every corner. LO/16 then toggles every 8 cycles.
    localparam real FIRST_I = 1.5;      // LO cycles from the kick
    localparam real FIRST_CMP = 2.0;

    function automatic string parameter_name(int index);
        case (index)
            0 : return "f_b0_v330";
            1 : return "f_b0_v370";
            2 : return "f_b0_v410";
            3 : return "f_b31_v330";
            4 : return "f_b31_v370";
            5 : return "f_b31_v410";
            6 : return "i_b0_v330";
            7 : return "i_b0_v370";
            8 : return "i_b0_v410";
            9 : return "i_b31_v330";
            10: return "i_b31_v370";
            11: return "i_b31_v410";
            12: return "i_idle_v330";
            13: return "rout_m0";
            14: return "rout_m1";
            15: return "rout_m2";
            16: return "rout_m3";
            17: return "rout_m4";
            18: return "rout_full_f2200";
            19: return "rout_full_f2700";
            20: return "c_out";
            21: return "trip_lo_rise";
            22: return "trip_lo_fall";
            23: return "trip_hi_rise";
            24: return "trip_hi_fall";
            25: return "tau_filter";
            26: return "i_pre_low";
            27: return "i_pre_high";
            28: return "v_detect";
            29: return "t_kick";
            30: return "push_fast";
            31: return "tau_push";
            32: return "ripple_factor";
            33: return "v_restart";
            34: return "t_build";
            default: return "";
        endcase
    endfunction

    function automatic void assign_value(int index, real value);
        case (index)
            0 : f_band0[0] = value;
            1 : f_band0[1] = value;
            2 : f_band0[2] = value;
            3 : f_band31[0] = value;
            4 : f_band31[1] = value;
            5 : f_band31[2] = value;
            6 : i_band0[0] = value;
            7 : i_band0[1] = value;
            8 : i_band0[2] = value;
            9 : i_band31[0] = value;
            10: i_band31[1] = value;
            11: i_band31[2] = value;
            12: i_idle = value;
            13: rout_module[0] = value;
            14: rout_module[1] = value;
            15: rout_module[2] = value;
            16: rout_module[3] = value;
            17: rout_module[4] = value;
            18: rout_full_low = value;
            19: rout_full_high = value;
            20: c_out = value;
            21: trip_lo_rise = value;
            22: trip_lo_fall = value;
            23: trip_hi_rise = value;
            24: trip_hi_fall = value;
            25: tau_filter = value;
            26: i_pre_low = value;
            27: i_pre_high = value;
            28: v_detect = value;
            29: t_kick = value;
            30: push_fast = value;
            31: tau_push = value;
            32: ripple_factor = value;
            33: v_restart = value;
            34: t_build = value;
        endcase
    endfunction

    // Every name must appear once. Names that the model does not use are skipped, because
    // the block benches print more than the model needs, and lines starting with # are notes.
    task automatic load(string file);
        int    fd;
        int    found;
        int    index;
        string line;
        string name;
        real   value;
        bit    seen[COUNT];

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", file);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s = %f", name, value) != 2)
                $fatal(1, "model parameters: unreadable line in %s: %s", file, line);
            index = -1;
            for (int k = 0; k < COUNT; k++)
                if (name == parameter_name(k)) index = k;
            if (index >= 0) begin
                if (seen[index]) $fatal(1, "model parameters: %s given twice", name);
                assign_value(index, value);
                seen[index] = 1'b1;
            end
        end
        $fclose(fd);
        found = 0;
        foreach (seen[k]) found = found + seen[k];
        if (found != COUNT) $fatal(1, "model parameters: %0d of %0d found in %s", found, COUNT, file);
    endtask

endpackage
