Hand-over views of the follower: symbol, LEF, Verilog-A model and datasheet.
