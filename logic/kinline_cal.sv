module kinline_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       range_lo,
    output logic [3:0] code,
    output logic       done,
    output logic       range_sel,
    output logic       sense_on
);

    // six settling cycles, decision on the seventh
    localparam logic [2:0] DecideCount = 3'd6;

    logic [2:0] count;
    logic [1:0] bit_index;

    // cmp is sampled one edge after the latch evaluates, so the decision
    // edge reads the result of the sixth settling cycle. sense_on has a flop
    // of its own, so the sleep switches see no gate between it and the pin.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= '0;
            bit_index <= 2'd3;
            code      <= 4'b1000;
            done      <= 1'b0;
            sense_on  <= 1'b1;
        end else if (!done) begin
            if (count == DecideCount) begin
                count           <= '0;
                code[bit_index] <= ~cmp;
                if (bit_index == 2'd0) begin
                    done     <= 1'b1;
                    sense_on <= 1'b0;
                end else begin
                    code[bit_index - 2'd1] <= 1'b1;
                    bit_index              <= bit_index - 2'd1;
                end
            end else begin
                count <= count + 3'd1;
            end
        end
    end

    // calibration always runs in the high range
    assign range_sel = range_lo & done;

endmodule
