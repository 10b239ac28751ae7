// Small combinational block mapped onto each written library
module mix (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       c,
    input  wire       d,
    input  wire       e,
    input  wire [2:0] parity,
    input  wire [1:0] choice,
    input  wire       select,
    input  wire       p,
    input  wire       q,
    input  wire       carry_in,
    input  wire       data,
    input  wire       drive,
    output wire [3:0] y,
    output wire       any_hit,
    output wire       none,
    output wire       pass,
    output wire       even,
    output wire       chosen_n,
    output wire       sum,
    output wire       carry_out,
    output wire       bus
);
    assign y = ~(a & b);
    assign any_hit = ~((a[0] & a[1]) | b[2] | c | d);
    assign none = ~(|a | e);
    assign pass = c;

    assign even = ~^parity;
    assign chosen_n = ~(select ? choice[1] : choice[0]);
    assign {carry_out, sum} = p + q + carry_in;
    assign bus = drive ? data : 1'bz;
endmodule
