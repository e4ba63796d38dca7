// kosa_count logic testbench

`timescale 1ns / 1ps

module kosa_count_tb;

  localparam real PERIOD = 200.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout = 1'b0;
  logic       hit = 1'b0;
  logic       count_en = 1'b0;
  logic       cfg_in = 1'b0;
  logic       cfg_shift = 1'b0;
  logic       cfg_load = 1'b0;
  logic       read_load = 1'b0;
  logic       read_shift = 1'b0;
  logic       read_out;
  logic       clr;
  logic       pd;
  logic [4:0] trim;

  integer failures = 0;
  integer edges = 0;
  string  case_name = "start";

  kosa_count dut (
    .clk(clk), .rst_n(rst_n), .hit(hit), .count_en(count_en),
    .cfg_in(cfg_in), .cfg_shift(cfg_shift), .cfg_load(cfg_load),
    .read_load(read_load), .read_shift(read_shift), .read_out(read_out),
    .clr(clr), .pd(pd), .trim(trim)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Hit latch of the channel: set by a rising edge of dout, cleared while
  // CLR is high. A dout still high when CLR falls does not set it again.
  always @(posedge dout or posedge clr)
    if (clr === 1'b1)
      hit = 1'b0;
    else
      hit = 1'b1;

  // Reference model
  // Events are kept as clock-edge numbers: a clear or a wake hold lasts
  // while the edge number is below its end.
  integer     model_release;
  logic       model_in_reset;
  logic [2:0] model_hit;
  integer     model_count;
  integer     model_read;
  logic [5:0] model_cfg;
  logic       model_pd;
  logic [4:0] model_trim;
  integer     clear_end;
  integer     wake_end;
  logic       model_clr;

  task automatic model_reset;
    model_release = 0;
    model_in_reset = 1'b1;
    model_hit = 3'b000;
    model_count = 0;
    model_read = 0;
    model_cfg = 6'b110000;
    model_pd = 1'b1;
    model_trim = 5'd16;
    clear_end = 0;
    wake_end = 0;
    model_clr = 1'b1;
  endtask

  initial model_reset();

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin : model_step
    logic rise;
    logic pd_before;

    edges = edges + 1;
    if (rst_n === 1'b1) begin
      if (model_in_reset) begin
        model_release = model_release + 1;
        if (model_release == 2) begin
          model_in_reset = 1'b0;
          wake_end = edges + 256;
        end
      end else begin
        rise = model_hit[1] && !model_hit[2];

        if (model_hit[1] && edges > clear_end)
          clear_end = edges + 40;

        if (read_load) begin
          model_read = model_count;
          model_count = (rise && count_en) ? 1 : 0;
        end else begin
          if (read_shift)
            model_read = (model_read * 2) % 4096;
          if (rise && count_en && model_count < 4095)
            model_count = model_count + 1;
        end

        pd_before = model_pd;
        if (cfg_load) begin
          model_pd = model_cfg[5];
          model_trim = model_cfg[4:0];
        end
        if (cfg_shift)
          model_cfg = {model_cfg[4:0], cfg_in};
        if (pd_before && !model_pd)
          wake_end = edges + 256;

        model_hit = {model_hit[1:0], hit};
      end
      model_clr = model_in_reset || model_pd || edges < wake_end || edges < clear_end;
    end
  end

  // Compare outputs with the model at every falling edge
  always @(negedge clk) begin : compare
    logic read_bit;
    read_bit = (model_read >= 2048);
    if (clr !== model_clr || pd !== model_pd || trim !== model_trim || read_out !== read_bit) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("  mismatch in %s at edge %0d: clr %b/%b pd %b/%b trim %0d/%0d read_out %b/%b (got/expected)",
                 case_name, edges, clr, model_clr, pd, model_pd, trim, model_trim, read_out, read_bit);
    end
  end

  // Stimulus helpers
  task automatic clocks(input integer count);
    repeat (count) @(negedge clk);
  endtask

  task automatic check(input string what, input integer got, input integer expected);
    if (got !== expected) begin
      failures = failures + 1;
      $display("  %s: %s is %0d, expected %0d", case_name, what, got, expected);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("case %s", name);
  endtask

  // Hold reset for a few clocks, then release it between edges
  task automatic apply_reset;
    @(negedge clk);
    #13 rst_n = 1'b0;
    clocks(3);
    #29 rst_n = 1'b1;
    clocks(1);
  endtask

  // Photon at the latch input
  task automatic photon(input real width_ns);
    dout = 1'b1;
    #(width_ns) dout = 1'b0;
  endtask

  task automatic shift_config(input logic power_down, input logic [4:0] code);
    logic [5:0] word;
    word = {power_down, code};
    for (int i = 5; i >= 0; i--) begin
      cfg_in = word[i];
      cfg_shift = 1'b1;
      clocks(1);
    end
    cfg_shift = 1'b0;
    cfg_in = 1'b0;
  endtask

  task automatic load_config;
    cfg_load = 1'b1;
    clocks(1);
    cfg_load = 1'b0;
  endtask

  task automatic read_count(output integer value);
    read_load = 1'b1;
    clocks(1);
    read_load = 1'b0;
    value = 0;
    for (int i = 0; i < 12; i++) begin
      value = value * 2 + read_out;
      read_shift = 1'b1;
      clocks(1);
    end
    read_shift = 1'b0;
  endtask

  // Wait until CLR falls and return the clock count
  task automatic wait_clear(output integer waited);
    waited = 0;
    while (clr !== 1'b0 && waited < 2000) begin
      clocks(1);
      waited = waited + 1;
    end
  endtask

  task automatic wake(input logic [4:0] code);
    integer waited;
    shift_config(1'b0, code);
    load_config();
    wait_clear(waited);
  endtask

  // Count clocks from the PD strobe to CLR falling
  task automatic measure_wake(input logic [4:0] code, output integer waited);
    integer strobe;
    shift_config(1'b0, code);
    strobe = edges + 1;
    load_config();
    while (clr !== 1'b0 && edges - strobe < 2000)
      @(negedge clk);
    waited = edges - strobe;
  endtask

  // Photons spaced beyond the dead time
  task automatic photons(input integer number);
    repeat (number) begin
      #50 photon(1000.0);
      clocks(49);
    end
  endtask

  integer value;
  integer waited;
  integer seed = 20261;

  initial begin
    $display("logic: kosa_count against the reference model");

    begin_case("reset_defaults");
    apply_reset();
    check("pd", pd, 1);
    check("trim", trim, 16);
    check("clr", clr, 1);
    clocks(300);
    check("clr 300 clocks after reset", clr, 1);

    begin_case("wake_after_reset");
    apply_reset();
    measure_wake(5'd16, waited);
    check("clocks from PD falling to CLR falling", waited, 256);
    check("pd", pd, 0);

    begin_case("wake_strobe_at_release");
    @(negedge clk);
    #13 rst_n = 1'b0;
    clocks(3);
    #29 rst_n = 1'b1;
    measure_wake(5'd16, waited);
    check("clocks from PD falling to CLR falling", waited, 256);
    check("trim after two shifts lost in reset", trim, 0);

    begin_case("p2_sequence");
    apply_reset();
    count_en = 1'b0;
    wake(5'd16);
    #50 photon(1000.0);
    clocks(4);
    check("clr after an uncounted hit", clr, 1);
    check("hit after an uncounted hit", hit, 0);
    clocks(50);
    count_en = 1'b1;
    #50 photon(1000.0);
    clocks(50);
    count_en = 1'b0;
    read_count(value);
    check("count", value, 1);

    begin_case("hit_after_clear");
    apply_reset();
    wake(5'd16);
    count_en = 1'b1;
    #50 photon(12000.0);
    wait_clear(waited);
    check("hit with dout still high when CLR falls", hit, 0);
    wait_clear(waited);
    #37 photon(300.0);
    clocks(3);
    check("clr after a hit right after the clear", clr, 1);
    clocks(50);
    wait_clear(waited);
    #1 photon(300.0);
    clocks(50);
    read_count(value);
    check("count", value, 3);

    begin_case("saturation");
    apply_reset();
    wake(5'd16);
    count_en = 1'b1;
    photons(4100);
    read_count(value);
    check("count", value, 4095);
    photons(3);
    read_count(value);
    check("count after the readout", value, 3);

    begin_case("pd_during_counting");
    apply_reset();
    wake(5'd16);
    count_en = 1'b1;
    photons(5);
    shift_config(1'b1, 5'd16);
    load_config();
    check("pd", pd, 1);
    photons(5);
    measure_wake(5'd16, waited);
    check("clocks from PD falling to CLR falling", waited, 256);
    photons(4);
    read_count(value);
    check("count", value, 9);

    begin_case("pd_during_hold");
    shift_config(1'b1, 5'd16);
    load_config();
    clocks(20);
    shift_config(1'b0, 5'd16);
    load_config();
    photons(3);
    shift_config(1'b1, 5'd16);
    load_config();
    clocks(5);
    measure_wake(5'd16, waited);
    check("clocks from the second PD to CLR falling", waited, 256);
    photons(2);
    read_count(value);
    check("count", value, 2);

    begin_case("config_while_counting");
    apply_reset();
    wake(5'd7);
    count_en = 1'b1;
    fork
      photons(6);
      begin
        for (int i = 5; i >= 0; i--) begin
          cfg_in = (i == 5) ? 1'b0 : (i == 0);
          cfg_shift = 1'b1;
          clocks(1);
          cfg_shift = 1'b0;
          clocks(17);
          check("trim while shifting", trim, 7);
          check("pd while shifting", pd, 0);
        end
      end
    join
    check("trim before the strobe", trim, 7);
    load_config();
    check("trim after the strobe", trim, 1);
    check("pd after the strobe", pd, 0);
    read_count(value);
    check("count", value, 6);

    begin_case("readout_pattern");
    apply_reset();
    wake(5'd16);
    count_en = 1'b1;
    photons(1365);
    read_count(value);
    check("count", value, 1365);
    read_count(value);
    check("count after the readout", value, 0);

    begin_case("reset_while_counting");
    count_en = 1'b1;
    photons(2);
    #70 rst_n = 1'b0;
    #1;
    check("clr in reset", clr, 1);
    check("pd in reset", pd, 1);
    check("trim in reset", trim, 16);
    check("read_out in reset", read_out, 0);
    clocks(2);
    #29 rst_n = 1'b1;
    clocks(10);
    read_count(value);
    check("count", value, 0);

    begin_case("random");
    apply_reset();
    wake(5'd16);
    repeat (3000) begin
      count_en = $random(seed);
      cfg_in = $random(seed);
      cfg_shift = ($random(seed) & 7) == 0;
      cfg_load = ($random(seed) & 31) == 0;
      read_load = ($random(seed) & 63) == 0;
      read_shift = $random(seed);
      if (($random(seed) & 7) == 0)
        fork
          begin
            #(5 + ($random(seed) & 127)) dout = 1'b1;
            #(100 + ($random(seed) & 4095)) dout = 1'b0;
          end
        join_none
      clocks(1);
    end
    count_en = 1'b0;
    cfg_shift = 1'b0;
    cfg_load = 1'b0;
    read_load = 1'b0;
    read_shift = 1'b0;
    clocks(30);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
