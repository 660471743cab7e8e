* the skew decision of cells/dotap.sp (dotap_skewdec), on the same clk and return edge
.include cells/dotap.sp
.param cdv=0.1e-15
Xdec clk ret late vdd 0 dotap_skewdec cd={cdv}
* an idle div8, so that the TSPC flop that dotap_skewdec borrows (div8_ff) is in the netlist
Xdivd 0 dvo vdd 0 div8
