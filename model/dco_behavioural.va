// Behavioural coarse/fine DCO of the loop model
`include "disciplines.vams"
`include "constants.vams"

// The last four terminals are optional. s0 and s1 select N (00, 01 and 10 for 12, 14 and 16), div is
// the divided clock and fmon the prescaled one, both taken from the oscillator's own phase.
module dco_behavioural(vdd, vss, b0, b1, b2, b3, b4, d0, d1, d2, d3, d4, d5, d6, d7, outp, outn,
                       s0, s1, div, fmon);
    inout vdd, vss;
    input b0, b1, b2, b3, b4, d0, d1, d2, d3, d4, d5, d6, d7, s0, s1;
    output outp, outn, div, fmon;
    electrical vdd, vss, b0, b1, b2, b3, b4, d0, d1, d2, d3, d4, d5, d6, d7, outp, outn;
    electrical s0, s1, div, fmon;
    electrical phase, code;

    // f = f0 / (1 + cstep*band) * (1 - kfine*fine) unless the band has a table row
    parameter real f0 = 1.35e9 from (0:inf);
    parameter real cstep = 0.0922 from [0:inf);
    parameter real kfine = 5.1e-4 from [0:0.0039);

    // Table rows: frequency at fine 0 and at fine 255, linear in between. A row is used when both are set.
    // OpenVAF takes no array parameters, hence 64 scalars.
    parameter real f_lo_0 = 0.0 from [0:inf);
    parameter real f_hi_0 = 0.0 from [0:inf);
    parameter real f_lo_1 = 0.0 from [0:inf);
    parameter real f_hi_1 = 0.0 from [0:inf);
    parameter real f_lo_2 = 0.0 from [0:inf);
    parameter real f_hi_2 = 0.0 from [0:inf);
    parameter real f_lo_3 = 0.0 from [0:inf);
    parameter real f_hi_3 = 0.0 from [0:inf);
    parameter real f_lo_4 = 0.0 from [0:inf);
    parameter real f_hi_4 = 0.0 from [0:inf);
    parameter real f_lo_5 = 0.0 from [0:inf);
    parameter real f_hi_5 = 0.0 from [0:inf);
    parameter real f_lo_6 = 0.0 from [0:inf);
    parameter real f_hi_6 = 0.0 from [0:inf);
    parameter real f_lo_7 = 0.0 from [0:inf);
    parameter real f_hi_7 = 0.0 from [0:inf);
    parameter real f_lo_8 = 0.0 from [0:inf);
    parameter real f_hi_8 = 0.0 from [0:inf);
    parameter real f_lo_9 = 0.0 from [0:inf);
    parameter real f_hi_9 = 0.0 from [0:inf);
    parameter real f_lo_10 = 0.0 from [0:inf);
    parameter real f_hi_10 = 0.0 from [0:inf);
    parameter real f_lo_11 = 0.0 from [0:inf);
    parameter real f_hi_11 = 0.0 from [0:inf);
    parameter real f_lo_12 = 0.0 from [0:inf);
    parameter real f_hi_12 = 0.0 from [0:inf);
    parameter real f_lo_13 = 0.0 from [0:inf);
    parameter real f_hi_13 = 0.0 from [0:inf);
    parameter real f_lo_14 = 0.0 from [0:inf);
    parameter real f_hi_14 = 0.0 from [0:inf);
    parameter real f_lo_15 = 0.0 from [0:inf);
    parameter real f_hi_15 = 0.0 from [0:inf);
    parameter real f_lo_16 = 0.0 from [0:inf);
    parameter real f_hi_16 = 0.0 from [0:inf);
    parameter real f_lo_17 = 0.0 from [0:inf);
    parameter real f_hi_17 = 0.0 from [0:inf);
    parameter real f_lo_18 = 0.0 from [0:inf);
    parameter real f_hi_18 = 0.0 from [0:inf);
    parameter real f_lo_19 = 0.0 from [0:inf);
    parameter real f_hi_19 = 0.0 from [0:inf);
    parameter real f_lo_20 = 0.0 from [0:inf);
    parameter real f_hi_20 = 0.0 from [0:inf);
    parameter real f_lo_21 = 0.0 from [0:inf);
    parameter real f_hi_21 = 0.0 from [0:inf);
    parameter real f_lo_22 = 0.0 from [0:inf);
    parameter real f_hi_22 = 0.0 from [0:inf);
    parameter real f_lo_23 = 0.0 from [0:inf);
    parameter real f_hi_23 = 0.0 from [0:inf);
    parameter real f_lo_24 = 0.0 from [0:inf);
    parameter real f_hi_24 = 0.0 from [0:inf);
    parameter real f_lo_25 = 0.0 from [0:inf);
    parameter real f_hi_25 = 0.0 from [0:inf);
    parameter real f_lo_26 = 0.0 from [0:inf);
    parameter real f_hi_26 = 0.0 from [0:inf);
    parameter real f_lo_27 = 0.0 from [0:inf);
    parameter real f_hi_27 = 0.0 from [0:inf);
    parameter real f_lo_28 = 0.0 from [0:inf);
    parameter real f_hi_28 = 0.0 from [0:inf);
    parameter real f_lo_29 = 0.0 from [0:inf);
    parameter real f_hi_29 = 0.0 from [0:inf);
    parameter real f_lo_30 = 0.0 from [0:inf);
    parameter real f_hi_30 = 0.0 from [0:inf);
    parameter real f_lo_31 = 0.0 from [0:inf);
    parameter real f_hi_31 = 0.0 from [0:inf);

    // weight of each fine bit in LSB, measured on the fine DAC at each corner
    parameter real fine_weight_0 = 1.0 from [0:inf);
    parameter real fine_weight_1 = 2.0 from [0:inf);
    parameter real fine_weight_2 = 4.0 from [0:inf);
    parameter real fine_weight_3 = 8.0 from [0:inf);
    parameter real fine_weight_4 = 16.0 from [0:inf);
    parameter real fine_weight_5 = 32.0 from [0:inf);
    parameter real fine_weight_6 = 64.0 from [0:inf);
    parameter real fine_weight_7 = 128.0 from [0:inf);

    parameter real offset = 0.0 from (-1:1);
    parameter real tau = 0.0 from [0:inf);
    parameter real vsoft = 0.02 from (0:inf);
    parameter real sharpness = 4.0 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real idd = 0.0 from [0:inf);

    // full_rate = 0 holds outp and outn still, so that a run follows only div and fmon
    parameter integer full_rate = 1 from [0:1];
    // a tune node stuck at this fine code whatever the DAC's input, when not negative
    parameter real fine_stuck = -1.0 from [-1:255];
    // and the bank held at this band whatever its input, when not negative
    parameter integer band_stuck = -1 from [-1:31];

    real vmid, band, fine, f_lo, f_hi, freq, wave;
    real ratio, duty, divided, prescaled;
    integer row;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog begin
        vmid = 0.5 * V(vdd, vss);

        // codes, read at mid-supply
        band = level(V(b0, vss), vmid, vsoft) + 2.0 * level(V(b1, vss), vmid, vsoft)
            + 4.0 * level(V(b2, vss), vmid, vsoft) + 8.0 * level(V(b3, vss), vmid, vsoft)
            + 16.0 * level(V(b4, vss), vmid, vsoft);
        fine = fine_weight_0 * level(V(d0, vss), vmid, vsoft) + fine_weight_1 * level(V(d1, vss), vmid, vsoft)
            + fine_weight_2 * level(V(d2, vss), vmid, vsoft) + fine_weight_3 * level(V(d3, vss), vmid, vsoft)
            + fine_weight_4 * level(V(d4, vss), vmid, vsoft) + fine_weight_5 * level(V(d5, vss), vmid, vsoft)
            + fine_weight_6 * level(V(d6, vss), vmid, vsoft) + fine_weight_7 * level(V(d7, vss), vmid, vsoft);

        // fine path settling, a first-order lag when tau is set
        if (fine_stuck >= 0.0)
            fine = fine_stuck;
        if (band_stuck >= 0)
            band = band_stuck;
        I(code) <+ V(code) - fine;
        I(code) <+ tau * ddt(V(code));

        // tuning law
        row = floor(band + 0.5);
        f_lo = 0.0;
        f_hi = 0.0;
        case (row)
            0: begin f_lo = f_lo_0; f_hi = f_hi_0; end
            1: begin f_lo = f_lo_1; f_hi = f_hi_1; end
            2: begin f_lo = f_lo_2; f_hi = f_hi_2; end
            3: begin f_lo = f_lo_3; f_hi = f_hi_3; end
            4: begin f_lo = f_lo_4; f_hi = f_hi_4; end
            5: begin f_lo = f_lo_5; f_hi = f_hi_5; end
            6: begin f_lo = f_lo_6; f_hi = f_hi_6; end
            7: begin f_lo = f_lo_7; f_hi = f_hi_7; end
            8: begin f_lo = f_lo_8; f_hi = f_hi_8; end
            9: begin f_lo = f_lo_9; f_hi = f_hi_9; end
            10: begin f_lo = f_lo_10; f_hi = f_hi_10; end
            11: begin f_lo = f_lo_11; f_hi = f_hi_11; end
            12: begin f_lo = f_lo_12; f_hi = f_hi_12; end
            13: begin f_lo = f_lo_13; f_hi = f_hi_13; end
            14: begin f_lo = f_lo_14; f_hi = f_hi_14; end
            15: begin f_lo = f_lo_15; f_hi = f_hi_15; end
            16: begin f_lo = f_lo_16; f_hi = f_hi_16; end
            17: begin f_lo = f_lo_17; f_hi = f_hi_17; end
            18: begin f_lo = f_lo_18; f_hi = f_hi_18; end
            19: begin f_lo = f_lo_19; f_hi = f_hi_19; end
            20: begin f_lo = f_lo_20; f_hi = f_hi_20; end
            21: begin f_lo = f_lo_21; f_hi = f_hi_21; end
            22: begin f_lo = f_lo_22; f_hi = f_hi_22; end
            23: begin f_lo = f_lo_23; f_hi = f_hi_23; end
            24: begin f_lo = f_lo_24; f_hi = f_hi_24; end
            25: begin f_lo = f_lo_25; f_hi = f_hi_25; end
            26: begin f_lo = f_lo_26; f_hi = f_hi_26; end
            27: begin f_lo = f_lo_27; f_hi = f_hi_27; end
            28: begin f_lo = f_lo_28; f_hi = f_hi_28; end
            29: begin f_lo = f_lo_29; f_hi = f_hi_29; end
            30: begin f_lo = f_lo_30; f_hi = f_hi_30; end
            31: begin f_lo = f_lo_31; f_hi = f_hi_31; end
        endcase
        if (f_lo > 0.0 && f_hi > 0.0)
            freq = f_lo + (f_hi - f_lo) * V(code) / 255.0;
        else
            freq = f0 / (1.0 + cstep * band) * (1.0 - kfine * V(code));
        freq = freq * (1.0 + offset);

        // Phase in cycles. Trap integrates a piecewise-constant frequency exactly, so the phase
        // carries no error from the time step.
        V(phase) <+ idt(freq, phase0);
        wave = tanh(sharpness * sin(2.0 * `M_PI * V(phase)));
        if (full_rate == 0)
            wave = -1.0;
        V(outp, vss) <+ vmid * (1.0 + wave);
        V(outn, vss) <+ vmid * (1.0 - wave);

        // Divide by 2 and then by 6, 7 or 8, whose top counter bit is high for the last M - 4 of
        // its M counts, so the divided clock is high for a share (M - 4) / M of its period from
        // its rising edge on. A sine above cos(pi duty) holds exactly that share.
        ratio = 12.0 + 2.0 * level(V(s0, vss), vmid, vsoft) + 4.0 * level(V(s1, vss), vmid, vsoft);
        duty = (ratio / 2.0 - 4.0) / (ratio / 2.0);
        divided = tanh(sharpness * (sin(2.0 * `M_PI * V(phase) / ratio + `M_PI * (0.5 - duty))
            - cos(`M_PI * duty)));
        V(div, vss) <+ vmid * (1.0 + divided);
        prescaled = tanh(sharpness * sin(2.0 * `M_PI * V(phase) / 8.0));
        V(fmon, vss) <+ vmid * (1.0 + prescaled);

        // left open, the select inputs read low
        I(s0, vss) <+ 1e-9 * V(s0, vss);
        I(s1, vss) <+ 1e-9 * V(s1, vss);

        I(vdd, vss) <+ idd;
    end
endmodule
