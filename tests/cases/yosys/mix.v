// Small combinational block mapped onto each written library
module mix (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       c,
    input  wire       d,
    input  wire       e,
    output wire [3:0] y,
    output wire       any_hit,
    output wire       none,
    output wire       pass
);
    assign y = ~(a & b);
    assign any_hit = ~((a[0] & a[1]) | b[2] | c | d);
    assign none = ~(|a | e);
    assign pass = c;
endmodule
