// reference clock for the model loop, with its rising edges held to edge_step like fb's

`include "constants.vams"
`include "disciplines.vams"

module reference_clock(ref);
  output ref;
  electrical ref;

  parameter real vdd = 1.8 from (0:inf);
  parameter real fref = 50e6 from (0:inf);
  parameter real first_edge = 5e-9;
  parameter real sharpness = 100 from (0:inf);
  parameter real edge_step = 1e-12 from (0:inf);

  real theta, left;

  analog begin
    theta = fref * ($abstime - first_edge);
    V(ref) <+ vdd * (0.5 + 0.5 * tanh(sharpness * sin(`M_TWO_PI * theta)));
    left = (1 - theta + floor(theta)) / fref;
    $bound_step(max(0.9 * left, edge_step));
  end
endmodule
