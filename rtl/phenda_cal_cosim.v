// Co-simulation wrapper for phenda_cal
module phenda_cal_cosim (
    input  wire [2:0] digital_in,
    output wire [9:0] digital_out
);

    phenda_cal calibration (
        .clk      (digital_in[0]),
        .rst_n    (digital_in[1]),
        .cmp_out  (digital_in[2]),
        .code     (digital_out[5:0]),
        .swap     (digital_out[6]),
        .short_en (digital_out[7]),
        .cmp_en   (digital_out[8]),
        .done     (digital_out[9])
    );

endmodule
