magic
tech nokit
magscale 1 2
use sky130_fd_pr__nfet_01v8_AAAAAA  xa
timestamp 0
transform 1 0 3100 0 1 660
box -258 -488 258 488
<< end >>
