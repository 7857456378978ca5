// The adder of designs/adder4.v with sum[3] inverted for the one vector of all ones, so that it
// differs from the design in 1 of the 512 input vectors.
module adder4 (a, b, cin, sum, cout);
  input [3:0] a, b;
  input cin;
  output [3:0] sum;
  output cout;

  assign {cout, sum} = (a + b + cin) ^ {1'b0, &{a, b, cin}, 3'b000};
endmodule
