* Pad and ADC load on hg_p and hg_n, placed by every bench of the shaper and the channel
.subckt hg_load hg_p hg_n vss
Cp hg_p vss 10p
Cn hg_n vss 10p
Racross hg_p hg_n 10k
.ends hg_load
