// Kit delay cell for synthesis

// Stands for the standard cell of the same name, so that yosys can read the
// RTL alone. The cell itself comes from the kit's liberty in the flow.
`ifdef SYNTHESIS
(* blackbox *)
module sg13g2_dlygate4sd3_1 (
    input  A,
    output X
);
endmodule
`endif
