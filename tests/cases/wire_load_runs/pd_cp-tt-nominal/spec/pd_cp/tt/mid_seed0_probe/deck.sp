hand-made deck
.include ../header.spice
.include ../blocks_seed0.sp
tran 1p 5n
.end
