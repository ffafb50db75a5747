`timescale 1ps/1ps
// Reference watchdog clocked from the divider output: flags a reference that has stopped.
module sib_refwatch (
    input  logic refclk,
    input  logic rst_ref_n,  // reference-domain reset (released synchronously)
    input  logic rst_n,      // raw reset, asynchronous assert
    input  logic div,        // divider output, about f_ring / N
    input  logic arm,        // reference domain: injection is on
    input  logic ack,        // reference domain: the loss has been seen
    output logic lost        // div domain: reference lost (held until acknowledged)
);

  // reference domain: 3-bit Gray count of reference edges
  logic [2:0] gray;

  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) gray <= 3'b000;
    else begin
      case (gray)
        3'b000:  gray <= 3'b001;
        3'b001:  gray <= 3'b011;
        3'b011:  gray <= 3'b010;
        3'b010:  gray <= 3'b110;
        3'b110:  gray <= 3'b111;
        3'b111:  gray <= 3'b101;
        3'b101:  gray <= 3'b100;
        default: gray <= 3'b000;
      endcase
    end
  end

  // div domain
  logic       rst_div_n;
  logic [2:0] gs;       // synchronised Gray count
  logic [2:0] gp;       // its value one div edge earlier
  logic       arm_s, ack_s;
  logic       idle;     // one div edge without a reference edge
  logic       change;

  sib_sync #(.W(1)) u_rst (.clk(div), .rst_n(rst_n), .d(1'b1), .q(rst_div_n));
  sib_sync #(.W(3)) u_gray (.clk(div), .rst_n(rst_div_n), .d(gray), .q(gs));
  sib_sync #(.W(2)) u_ctl (.clk(div), .rst_n(rst_div_n), .d({arm, ack}), .q({arm_s, ack_s}));

  assign change = (gs != gp);

  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      gp   <= 3'b000;
      idle <= 1'b0;
      lost <= 1'b0;
    end else begin
      gp   <= gs;
      idle <= !change;
      if (arm_s && !change && idle) lost <= 1'b1;  // two div edges without a reference edge
      else if (ack_s && change)     lost <= 1'b0;  // the reference runs again and was seen lost
    end
  end

endmodule
