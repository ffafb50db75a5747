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

  // reference domain: a Gray code that moves on every reference edge, rising and falling
  // (a: 2-bit Gray count of rising edges, b: toggles on falling edges; eight states)
  logic [1:0] a;
  logic       b;

  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) a <= 2'b00;
    else            a <= {a[0], ~a[1]};  // 00 01 11 10
  end

  always_ff @(negedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) b <= 1'b0;
    else            b <= ~b;
  end

  // div domain
  logic       rst_div_n;
  logic [2:0] g1;       // the Gray code's first flop, on the rising div edge
  logic [2:0] gp;       // its value one div period earlier, taken on the falling div edge
  logic       arm_s, ack_s;
  logic       change;

  sib_sync #(.W(1)) u_rst (.clk(div), .rst_n(rst_n), .d(1'b1), .q(rst_div_n));
  sib_sync #(.W(2)) u_ctl (.clk(div), .rst_n(rst_div_n), .d({arm, ack}), .q({arm_s, ack_s}));

  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n) g1 <= 3'b000;
    else            g1 <= {a, b};
  end

  // the falling div edge compares and decides: div is high for all but one or two of its N
  // ring periods, so g1 has most of a period to resolve before the flops below read it (a
  // second stage before the compare would flag a loss a div period later; a compare after a
  // falling-edge stage, on the rising edge, has only div's low phase, a ring period or two)
  assign change = (g1 != gp);

  always_ff @(negedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      gp   <= 3'b000;
      lost <= 1'b0;
    end else begin
      gp <= g1;
      // a div period (about a reference period while injecting) holds two reference edges
      if (arm_s && !change)     lost <= 1'b1;  // a div period without a reference edge
      else if (ack_s && change) lost <= 1'b0;  // the reference runs again and was seen lost
    end
  end

endmodule
