// Adder slice whose carry output is never driven
module adder4 (
    input  wire a,
    input  wire b,
    output wire sum,
    output wire cout
);
    assign sum = a ^ b;
endmodule
