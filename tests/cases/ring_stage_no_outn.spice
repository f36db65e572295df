.subckt ring_stage inp inn outp vbp vbn force forceb vdd vss
.ends ring_stage
