// calctrl on one input and one output vector for the d_cosim code model.
module calctrl_cosim (
    input  logic [3:0]  pins_in,   // clk, rst_n, start, cmp
    output logic [16:0] pins_out   // trim_i, trim_q, cal_en, sel_q, az, blk_en, done
);

    calctrl controller (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .start  (pins_in[1]),
        .cmp    (pins_in[0]),
        .trim_i (pins_out[16:11]),
        .trim_q (pins_out[10:5]),
        .cal_en (pins_out[4]),
        .sel_q  (pins_out[3]),
        .az     (pins_out[2]),
        .blk_en (pins_out[1]),
        .done   (pins_out[0])
    );

endmodule
