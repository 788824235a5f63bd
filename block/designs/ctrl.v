// ctrl: a small control-heavy circuit: an instruction decoder, an 8-way priority arbiter
// with a mask, and branch resolution. Combinational; every output depends on several inputs.
module ctrl (
    input  [5:0] opcode,
    input  [2:0] funct,
    input  [7:0] req,
    input  [7:0] mask,
    input        zero, neg, carry,
    output reg [3:0] alu_op,
    output reg       mem_rd, mem_wr, reg_wr, branch_taken, illegal,
    output [2:0] grant_id,
    output       grant_valid,
    output [7:0] grant
);
    always @* begin
        alu_op = 4'd0; mem_rd = 0; mem_wr = 0; reg_wr = 0; branch_taken = 0; illegal = 0;
        case (opcode)
            6'h00: begin reg_wr = 1; alu_op = {1'b0, funct}; end          // R-type
            6'h08: begin reg_wr = 1; alu_op = 4'd0; end                   // addi
            6'h0c: begin reg_wr = 1; alu_op = 4'd4; end                   // andi
            6'h0d: begin reg_wr = 1; alu_op = 4'd5; end                   // ori
            6'h23: begin reg_wr = 1; mem_rd = 1; alu_op = 4'd0; end       // load
            6'h2b: begin mem_wr = 1; alu_op = 4'd0; end                   // store
            6'h04: begin alu_op = 4'd1; branch_taken = zero; end          // beq
            6'h05: begin alu_op = 4'd1; branch_taken = ~zero; end         // bne
            6'h06: begin alu_op = 4'd1; branch_taken = neg | zero; end    // ble
            6'h07: begin alu_op = 4'd1; branch_taken = ~neg & ~zero; end  // bgt
            6'h09: begin alu_op = 4'd1; branch_taken = carry; end         // bcs
            default: illegal = 1;
        endcase
    end
    // the lowest-numbered unmasked request wins
    wire [7:0] live = req & ~mask;
    assign grant = live & (~live + 8'd1);
    assign grant_valid = |live;
    assign grant_id = grant[1] ? 3'd1 : grant[2] ? 3'd2 : grant[3] ? 3'd3 : grant[4] ? 3'd4 :
                      grant[5] ? 3'd5 : grant[6] ? 3'd6 : grant[7] ? 3'd7 : 3'd0;
endmodule
