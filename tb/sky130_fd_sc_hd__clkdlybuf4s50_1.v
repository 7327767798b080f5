// Delay cell with a stated delay for Icarus

// The kit's functional model of this cell has no delay, which would close
// every phase gap. Compile with -DSKY130_FD_SC_HD__CLKDLYBUF4S50_1_V so that
// the kit's own definition is skipped and this one is used. The 0.5 ns a
// stage is close to the cell's typical delay into a like cell.
`timescale 1ns / 1ps

module sky130_fd_sc_hd__clkdlybuf4s50_1 (
    output X,
    input  A
);

    parameter real DELAY_NS = 0.5;

    assign #(DELAY_NS) X = A;

endmodule
