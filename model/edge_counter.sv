`timescale 1ps/1fs

module edge_counter #(
  parameter int WIDTH = 20
) (
  input  logic             clock,
  input  logic             gate,
  input  logic             clear,
  output logic [WIDTH-1:0] count,
  output logic             done,
  output logic             valid,
  output logic             unknown
);

  logic overflow;
  logic unknown_seen;

  // edges
  always_ff @(posedge clock or posedge clear) begin
    if (clear) begin
      count <= '0;
      overflow <= 1'b0;
    end else if (gate && !done) begin
      if (&count)
        overflow <= 1'b1;
      else
        count <= count + 1'b1;
    end
  end

  // unknown clock
  // An X or Z level cannot be seen by synthesised logic, so this check exists in simulation only
  // and the flag is tied low for synthesis. Note that a 0 to X step is also a posedge.
`ifdef SYNTHESIS
  assign unknown_seen = 1'b0;
`else
  always @(clock or gate or posedge clear) begin
    if (clear)
      unknown_seen = 1'b0;
    else if (gate === 1'b1 && !done && $isunknown(clock))
      unknown_seen = 1'b1;
  end
`endif

  // end of gate
  always_ff @(negedge gate or posedge clear) begin
    if (clear) begin
      done <= 1'b0;
      valid <= 1'b0;
      unknown <= 1'b0;
    end else begin
      done <= 1'b1;
      valid <= (count != '0) && !overflow && !unknown_seen;
      unknown <= unknown_seen;
    end
  end

endmodule
