* ports of a product top
.subckt fulcra vdd vss vref iout rng
+ r2_trim0 r2_trim1 r4_trim0 r4_trim1
R1 vdd vss 1meg
.ends fulcra
