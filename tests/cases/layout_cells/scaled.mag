magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 0 400 400
use sky130_fd_pr__nfet_01v8_AAAAAA  xa
timestamp 0
transform 1 0 3100 0 1 660
box -258 -488 258 488
use sky130_fd_pr__nfet_01v8_BBBBBB  xb
timestamp 0
transform 1 0 1000 0 1 2000
box -100 -50 300 150
use sky130_fd_pr__pfet_01v8_CCCCCC  xc
timestamp 0
transform 0 -1 1000 1 0 0
box 0 0 200 100
use sky130_fd_pr__pfet_01v8_DDDDDD  xd
timestamp 0
transform -1 0 500 0 1 -300
box 0 0 200 100
<< labels >>
rlabel metal1 0 0 26 26 0 VSSA
<< end >>
