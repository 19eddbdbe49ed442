// A transparent latch, for the synthesis latch check
module latch_example (
  input  logic data,
  input  logic enable,
  output logic value
);
  always_latch
    if (enable) value = data;
endmodule
