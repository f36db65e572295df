.subckt ring_stage inp inn outp vbp vbn force forceb arm vdd vss
.ends ring_stage
