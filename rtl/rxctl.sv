// Holds the receiver's trim code and enable until a load since reset.
module rxctl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [19:0] trim_in,
  input  logic        load,
  input  logic        en_req,
  output logic [19:0] trim,
  output logic        en,
  output logic        loaded
);

  localparam logic [19:0] MID_CODE = {5{4'd8}};

  // TRIM CODE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim   <= MID_CODE;
      loaded <= 1'b0;
    end else if (load) begin
      trim   <= trim_in;
      loaded <= 1'b1;
    end
  end

  // ENABLE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      en <= 1'b0;
    else
      en <= en_req & loaded;
  end

endmodule
