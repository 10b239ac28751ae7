// $_TBUF_ onto sky130_fd_sc_hd__ebufn_4
(* techmap_celltype = "$_TBUF_" *)
module map_tbuf (A, E, Y);
    input  A;
    input  E;
    output Y;

    wire enable_n;

    // TE_B is active low. The inverter is left as $_NOT_ so that abc maps it onto a library cell.
    \$_NOT_ invert (.A(E), .Y(enable_n));
    sky130_fd_sc_hd__ebufn_4 driver (.A(A), .TE_B(enable_n), .Z(Y));
endmodule
