write_db $run/final.odb
write_def $run/final.def
write_verilog $run/final.v
