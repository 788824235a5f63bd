# Lab tspc_dffr: the true single-phase clock flip-flop with an asynchronous
# active-low reset (document section 2.2.2, figure 7, plus a clear). Graded on its
# function against the Verilog model (stores 0 and 1, holds, and RESET_B clears,
# also in the middle of a high clock phase), its energy per clock cycle (every
# supply, drivers included) and how long it holds a value at the hot slow corner.
set lab {
    title      "TSPC flip-flop with reset hu_dfrtp_tspc_1: rising-edge D flip-flop on one clock phase, RESET_B clears, 14 devices"
    cell       hu_dfrtp_tspc_1
    cells      {hu_dfrtp_tspc_1}
    neighbours {hu_inv_1}
    arc        {CLK Q}
}
