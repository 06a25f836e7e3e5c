* model_step.sp  the PA model through the pcomp bench's stepped drive
.include benches/stepped_drive.inc

npa   in_p in_n out_p out_n krivane_model
rlp   out_p 0     50
rln   out_n 0     50

.tran 0.25p {tstop} 0 0.25p

.control
set wr_vecnames
set wr_singlescale
run
wrdata model_step.txt es_p es_n out_p out_n
.endc
.end
