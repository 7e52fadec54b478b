* radmote_comparator
.subckt radmote_comparator vdd vss vref in th sel_trim clk trim4 trim3 trim2 trim1 trim0 q ib
.ends radmote_comparator
