// ============================================================================
// trim_search_dut.svh - trim search under test and its clock
// ============================================================================

logic       clk = 1'b0;
logic       rst_n;
logic       start;
logic       cmp;
logic [4:0] code;
logic       done;

trim_search dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .cmp   (cmp),
    .code  (code),
    .done  (done)
);

always #(PERIOD / 2) clk = ~clk;
