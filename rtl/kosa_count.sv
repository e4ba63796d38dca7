// kosa-pulse counter logic

`timescale 1ns / 1ps

module kosa_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hit,
  input  logic       count_en,
  input  logic       cfg_in,
  input  logic       cfg_shift,
  input  logic       cfg_load,
  input  logic       read_load,
  input  logic       read_shift,
  output logic       read_out,
  output logic       clr,
  output logic       pd,
  output logic [4:0] trim
);

  localparam int COUNT_MAX = 4095;
  localparam int DEAD_CLOCKS = 40;
  localparam int WAKE_CLOCKS = 256;
  localparam logic [4:0] TRIM_RESET = 5'd16;

  logic        reset_meta;
  logic        reset_sync;
  logic        hit_meta;
  logic        hit_sync;
  logic        hit_last;
  logic [11:0] count;
  logic [11:0] read_data;
  logic [5:0]  cfg_data;
  logic [5:0]  dead;
  logic [8:0]  wake;
  logic [5:0]  dead_next;
  logic [8:0]  wake_next;
  logic        pd_next;

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end
  end

  // synchronise hit
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      hit_meta <= 1'b0;
      hit_sync <= 1'b0;
      hit_last <= 1'b0;
    end else begin
      hit_meta <= hit;
      hit_sync <= hit_meta;
      hit_last <= hit_sync;
    end
  end

  // count rising edges, saturating
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync)
      count <= '0;
    else if (read_load)
      count <= {11'd0, hit_sync && !hit_last && count_en};
    else if (hit_sync && !hit_last && count_en && count != COUNT_MAX)
      count <= count + 12'd1;
  end

  // load and shift the readout, MSB first
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync)
      read_data <= '0;
    else if (read_load)
      read_data <= count;
    else if (read_shift)
      read_data <= {read_data[10:0], 1'b0};
  end

  assign read_out = read_data[11];

  // shift the configuration, PD first
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync)
      cfg_data <= {1'b1, TRIM_RESET};
    else if (cfg_shift)
      cfg_data <= {cfg_data[4:0], cfg_in};
  end

  // load the shadow register on the strobe
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      pd <= 1'b1;
      trim <= TRIM_RESET;
    end else if (cfg_load) begin
      pd <= cfg_data[5];
      trim <= cfg_data[4:0];
    end
  end

  // time the clear and the wake hold
  // The wake hold starts full at reset and reloads while PD is set, so CLR
  // falls WAKE_CLOCKS edges after the later of PD falling and reset release.
  assign pd_next = cfg_load ? cfg_data[5] : pd;
  assign dead_next = (dead != 0) ? dead - 6'd1 : (hit_sync ? 6'(DEAD_CLOCKS) : 6'd0);
  assign wake_next = pd ? 9'(WAKE_CLOCKS) : ((wake != 0) ? wake - 9'd1 : 9'd0);

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      dead <= '0;
      wake <= 9'(WAKE_CLOCKS);
      clr <= 1'b1;
    end else begin
      dead <= dead_next;
      wake <= wake_next;
      clr <= pd_next || dead_next != 0 || wake_next != 0;
    end
  end

endmodule
