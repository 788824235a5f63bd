# Lab mstg_dff: the static master-slave transmission-gate flip-flop, the
# baseline the dynamic flops are measured against (document section 2.2: TG
# logic). Two TG latches on complementary clocks, each holding through an
# inverter and a feedback TG: no node is dynamic. Graded on its function
# against the Verilog model, its energy per clock cycle (every supply, drivers
# included) and, as every flop lab, the value it holds for a clock period at
# the hot slow corner.
set lab {
    title      "MS-TG flip-flop hu_dfxtp_mstg_1: static master-slave transmission-gate D flip-flop, 18 devices"
    cell       hu_dfxtp_mstg_1
    cells      {hu_dfxtp_mstg_1}
    neighbours {hu_inv_1}
    arc        {CLK Q}
}
