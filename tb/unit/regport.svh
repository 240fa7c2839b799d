// register-port tasks for the unit benches (included inside a bench module that has word_clk,
// reg_we, reg_addr, reg_wdata and reg_rdata): inputs change on word_clk's falling edge
task automatic reg_write(input logic [3:0] a, input logic [15:0] v);
  @(negedge word_clk);
  reg_addr  = a;
  reg_wdata = v;
  reg_we    = 1'b1;
  @(negedge word_clk);
  reg_we    = 1'b0;
endtask

// reg_rdata holds the register addressed at the previous rising edge
task automatic reg_read(input logic [3:0] a, output logic [15:0] v);
  @(negedge word_clk);
  reg_addr = a;
  reg_we   = 1'b0;
  @(negedge word_clk);
  v = reg_rdata;
endtask
