// Register block

module culvr_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       lock,
    input  logic       loss,
    input  logic       cal_fail,
    input  logic       busy,
    input  logic [3:0] band,
    input  logic [7:0] table_data,
    output logic       enable,
    output logic       auto_relock,
    output logic       force_band,
    output logic [2:0] m,
    output logic [3:0] forced_band,
    output logic       retune
);

  localparam logic [4:0] CTRL = 5'h00;
  localparam logic [4:0] NDIV = 5'h01;
  localparam logic [4:0] BAND = 5'h02;
  localparam logic [4:0] STATUS = 5'h03;

  logic loss_sticky;
  logic bad_write;
  logic n_valid;

  // Accept only even N from 16 to 28
  assign n_valid = reg_wdata >= 8'd16 && reg_wdata <= 8'd28 && !reg_wdata[0];

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      auto_relock <= 1'b0;
      force_band  <= 1'b0;
      m           <= 3'd4;
      forced_band <= 4'd0;
      loss_sticky <= 1'b0;
      bad_write   <= 1'b0;
      retune      <= 1'b0;
    end else begin
      retune <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            enable      <= reg_wdata[0];
            auto_relock <= reg_wdata[1];
            force_band  <= reg_wdata[2];
            retune      <= reg_wdata[2] != force_band;
          end
          NDIV:
            if (n_valid) begin
              m      <= reg_wdata[3:1];
              retune <= 1'b1;
            end else begin
              bad_write <= 1'b1;
            end
          BAND: begin
            forced_band <= reg_wdata[3:0];
            retune      <= force_band;
          end
          STATUS: begin
            if (reg_wdata[1]) loss_sticky <= 1'b0;
            if (reg_wdata[4]) bad_write <= 1'b0;
          end
          default: ;
        endcase
      end

      // Let a new loss win over a clear in the same cycle
      if (loss) loss_sticky <= 1'b1;
    end
  end

  // Reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= 8'd0;
    end else begin
      case (reg_addr)
        CTRL:    reg_rdata <= {5'd0, force_band, auto_relock, enable};
        NDIV:    reg_rdata <= {3'd0, 1'b1, m, 1'b0};
        BAND:    reg_rdata <= {4'd0, band};
        STATUS:  reg_rdata <= {3'd0, bad_write, busy, cal_fail, loss_sticky, lock};
        default: reg_rdata <= reg_addr[4] ? table_data : 8'd0;
      endcase
    end
  end

endmodule
