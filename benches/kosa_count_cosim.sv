// kosa-pulse counter in d_cosim

`timescale 1ns / 1ps

// d_cosim takes the top level's ports in order, MSB first within a vector
module kosa_count_cosim (
  input  logic [8:0] pins_in,
  output logic [7:0] pins_out
);

  kosa_count counter (
    .clk        (pins_in[8]),
    .rst_n      (pins_in[7]),
    .hit        (pins_in[6]),
    .count_en   (pins_in[5]),
    .cfg_in     (pins_in[4]),
    .cfg_shift  (pins_in[3]),
    .cfg_load   (pins_in[2]),
    .read_load  (pins_in[1]),
    .read_shift (pins_in[0]),
    .read_out   (pins_out[7]),
    .clr        (pins_out[6]),
    .pd         (pins_out[5]),
    .trim       (pins_out[4:0])
  );

endmodule
