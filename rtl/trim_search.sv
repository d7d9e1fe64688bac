// ============================================================================
// trim_search.sv - successive-approximation search of the trim code
// ============================================================================

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

    logic [4:0] trial;
    logic       busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 5'b10000;
            trial <= 5'b10000;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else if (busy) begin
            // cmp high means vout is above threshold, so the trial bit is dropped
            code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
            trial <= trial >> 1;
            if (trial == 5'b00001) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end else if (start) begin
            code  <= 5'b10000;
            trial <= 5'b10000;
            busy  <= 1'b1;
            done  <= 1'b0;
        end
    end

endmodule
