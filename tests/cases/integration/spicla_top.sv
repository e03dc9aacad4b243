// One Spicla macro whose trim code is shifted in from a pin on the S/H clock.
module spicla_top (
    input  logic clk,         // S/H clock: high samples, low holds
    input  logic rst_n,
    input  logic trim_shift,  // shifts trim_data in on the rising edge of clk
    input  logic trim_data,   // code bit 2 first
    input  wire  inp,
    input  wire  inn,
    input  wire  vcm,
    input  wire  iref,
    output wire  outp,
    output wire  outn
);

  logic [2:0] trim;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim <= 3'd0;
    else if (trim_shift) trim <= {trim[1:0], trim_data};

  spicla_sh u_sh (
      .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm), .iref(iref), .clk(clk),
      .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2])
  );

endmodule
