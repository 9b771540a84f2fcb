* electret microphone: tone behind 4 kOhm at 0.5 V, and the off-chip 180 Hz rc to vinn
.subckt mic VINP VINN SRC
rmic SRC VINP 4k
rrc VINP VINN 100k
crc VINN 0 8.842n
.ends mic
