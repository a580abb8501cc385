// vlnggen reorders separate ports, so d_cosim sees one vector each way
module kinline_cal_cosim (
    input  logic [3:0] in_vec,
    output logic [6:0] out_vec
);

    kinline_cal cal (
        .clk      (in_vec[0]),
        .rst_n    (in_vec[1]),
        .cmp      (in_vec[2]),
        .range_lo (in_vec[3]),
        .code     (out_vec[3:0]),
        .done     (out_vec[4]),
        .range_sel(out_vec[5]),
        .sense_on (out_vec[6])
    );

endmodule
