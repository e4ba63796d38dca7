// kosa_count reset test

`timescale 1ns / 1ps

module kosa_count_reset_tb;

  localparam real PERIOD = 200.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       hit = 1'bx;
  logic       count_en = 1'bx;
  logic       cfg_in = 1'bx;
  logic       cfg_shift = 1'bx;
  logic       cfg_load = 1'bx;
  logic       read_load = 1'bx;
  logic       read_shift = 1'bx;
  logic       read_out;
  logic       clr;
  logic       pd;
  logic [4:0] trim;

  logic [7:0] unknown = '0;
  integer     samples = 0;
  logic       checking = 1'b0;

  kosa_count dut (
    .clk(clk), .rst_n(rst_n), .hit(hit), .count_en(count_en),
    .cfg_in(cfg_in), .cfg_shift(cfg_shift), .cfg_load(cfg_load),
    .read_load(read_load), .read_shift(read_shift), .read_out(read_out),
    .clr(clr), .pd(pd), .trim(trim)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Mark every output bit that is ever X or Z once reset is asserted
  task automatic sample;
    logic [7:0] outputs;
    outputs = {read_out, clr, pd, trim};
    samples = samples + 1;
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  always @(negedge clk)
    if (checking)
      sample();

  integer count_unknown;

  initial begin
    $display("logic_reset: kosa_count outputs after reset");

    // Start from unknown state and unknown inputs, then assert reset between edges
    repeat (3) @(negedge clk);
    #37 rst_n = 1'b0;
    #1 checking = 1'b1;
    sample();

    repeat (4) @(negedge clk);

    // Release reset with the inputs defined, and run to the end of the wake hold
    hit = 1'b0;
    count_en = 1'b0;
    cfg_in = 1'b0;
    cfg_shift = 1'b0;
    cfg_load = 1'b0;
    read_load = 1'b0;
    read_shift = 1'b0;
    #29 rst_n = 1'b1;
    repeat (300) @(negedge clk);

    // Read out the count and wake the channel
    read_load = 1'b1;
    @(negedge clk);
    read_load = 1'b0;
    read_shift = 1'b1;
    repeat (12) @(negedge clk);
    read_shift = 1'b0;
    cfg_shift = 1'b1;
    repeat (6) @(negedge clk);
    cfg_shift = 1'b0;
    cfg_load = 1'b1;
    @(negedge clk);
    cfg_load = 1'b0;
    repeat (300) @(negedge clk);

    count_unknown = 0;
    for (int i = 0; i < 8; i++)
      count_unknown = count_unknown + unknown[i];
    $display("  %0d samples, unknown bits {read_out, clr, pd, trim} = %b", samples, unknown);
    $display("  after the run: read_out %b clr %b pd %b trim %b", read_out, clr, pd, trim);
    $display("unknown_outputs = %0d", count_unknown);
    $finish;
  end

endmodule
