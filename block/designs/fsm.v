// fsm: a small serial-protocol receiver: idle -> start bit -> 8 data bits -> stop bit, with a
// framing-error state (one-hot-free binary state register, shift register, bit counter).
module fsm (input clk, input rst, input rx, output reg [7:0] data, output reg valid,
            output reg ferr);
    localparam IDLE = 2'd0, DATA = 2'd1, STOP = 2'd2, ERR = 2'd3;
    reg [1:0] st;
    reg [2:0] cnt;
    always @(posedge clk) begin
        valid <= 1'b0;
        if (rst) begin
            st <= IDLE; cnt <= 3'd0; ferr <= 1'b0; data <= 8'd0;
        end else case (st)
            IDLE: if (!rx) begin st <= DATA; cnt <= 3'd0; end
            DATA: begin
                data <= {rx, data[7:1]};
                cnt <= cnt + 3'd1;
                if (cnt == 3'd7) st <= STOP;
            end
            STOP: if (rx) begin st <= IDLE; valid <= 1'b1; ferr <= 1'b0; end
                  else begin st <= ERR; ferr <= 1'b1; end
            ERR:  if (rx) st <= IDLE;
        endcase
    end
endmodule
