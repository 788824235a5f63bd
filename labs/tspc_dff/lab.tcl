# Lab tspc_dff: the true single-phase clock flip-flop (document section 2.2.2,
# figure 7: single-phase clocking). Graded on its function against the Verilog
# model, its energy per clock cycle (every supply, drivers included) and how
# long it holds a value at the hot slow corner (its nodes are dynamic).
set lab {
    title      "TSPC flip-flop hu_dfxtp_tspc_1: rising-edge D flip-flop on one clock phase, 11 devices"
    cell       hu_dfxtp_tspc_1
    cells      {hu_dfxtp_tspc_1}
    neighbours {hu_inv_1}
    arc        {CLK Q}
}
