.subckt ring_stage inp inn outp outn vbp vbn force forceb
+ arm probe vdd vss
xdown outp inp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ring_stage
