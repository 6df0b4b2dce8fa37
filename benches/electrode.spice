* ELECTRODE MODEL
* far end to the source, pin to the channel; the interface capacitance sits between e and pin,
* which a deck reaches as v(xNAME.e), in .ic too
.subckt electrode far pin
rleak far pin 10meg
rser far e 10k
cdl e pin 1.7n
.ends electrode
