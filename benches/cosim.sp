Nowsem cosim bench: event-capture controller against the transistor top
* ------------------------------------------------------------------
* cosim.sp  --  controller RTL in Icarus through d_cosim
* ------------------------------------------------------------------
* Run by python3 -m nowsem_meas.cosim, which puts the corner's header
* and netlist after the title and writes sequence.spice, vectors.txt
* and capture.vvp into the run folder.

.include circuits/nowsem_top.spice
.include benches/common/stdload.spice
.include sequence.spice

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
cvdda vdda   0    100p
vvddd vddd   0    {vdd}

* ------------------------------------------------------------------
* sense pins, 100 ohm
* ------------------------------------------------------------------
rrail0 rail_s0 rail0 100
rrail1 rail_s1 rail1 100
rrail2 rail_s2 rail2 100
rrail3 rail_s3 rail3 100
rlgnd0 lgnd_s0 lgnd0 100
rlgnd1 lgnd_s1 lgnd1 100
rlgnd2 lgnd_s2 lgnd2 100
rlgnd3 lgnd_s3 lgnd3 100

* ------------------------------------------------------------------
* references, 10 kohm and 2 pF
* ------------------------------------------------------------------
rvrh0 vrh_s0 vrefh0 10k
rvrh1 vrh_s1 vrefh1 10k
rvrh2 vrh_s2 vrefh2 10k
rvrh3 vrh_s3 vrefh3 10k
rvrl0 vrl_s0 vrefl0 10k
rvrl1 vrl_s1 vrefl1 10k
rvrl2 vrl_s2 vrefl2 10k
rvrl3 vrl_s3 vrefl3 10k
cvrh0 vrefh0 0 2p
cvrh1 vrefh1 0 2p
cvrh2 vrefh2 0 2p
cvrh3 vrefh3 0 2p
cvrl0 vrefl0 0 2p
cvrl1 vrefl1 0 2p
cvrl2 vrefl2 0 2p
cvrl3 vrefl3 0 2p

* ------------------------------------------------------------------
* device under test and its loads
* ------------------------------------------------------------------
xdut vdda 0 rail0 rail1 rail2 rail3 lgnd0 lgnd1 lgnd2 lgnd3
+ vrefh0 vrefh1 vrefh2 vrefh3 vrefl0 vrefl1 vrefl2 vrefl3
+ en0 en1 en2 en3 sel0 sel1 sel2 sel3 pol0 pol1 pol2 pol3 clr
+ flag0 flag1 flag2 flag3 any nowsem_top
xload0 flag0 vdda 0 stdload
xload1 flag1 vdda 0 stdload
xload2 flag2 vdda 0 stdload
xload3 flag3 vdda 0 stdload
xloada any   vdda 0 stdload

* ------------------------------------------------------------------
* controller pin buffers
* ------------------------------------------------------------------
.subckt pinbuffer IN OUT VDDD VSSA
xn1 MID IN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 MID IN  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 OUT MID VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.5  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long L, edges of a few ns
xp2 OUT MID VDDD VDDD sky130_fd_pr__pfet_01v8 w=2    l=1.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 5x the NMOS width, equal edges
.ends pinbuffer

xbclr  clr_a  clr  vddd 0 pinbuffer
xben0  en_a0  en0  vddd 0 pinbuffer
xben1  en_a1  en1  vddd 0 pinbuffer
xben2  en_a2  en2  vddd 0 pinbuffer
xben3  en_a3  en3  vddd 0 pinbuffer
xbsel0 sel_a0 sel0 vddd 0 pinbuffer
xbsel1 sel_a1 sel1 vddd 0 pinbuffer
xbsel2 sel_a2 sel2 vddd 0 pinbuffer
xbsel3 sel_a3 sel3 vddd 0 pinbuffer
xbpol0 pol_a0 pol0 vddd 0 pinbuffer
xbpol1 pol_a1 pol1 vddd 0 pinbuffer
xbpol2 pol_a2 pol2 vddd 0 pinbuffer
xbpol3 pol_a3 pol3 vddd 0 pinbuffer

* estimated wires from the controller: CLR runs past all four heads
cwc_clr  clr  0 40f
cwc_en0  en0  0 15f
cwc_en1  en1  0 15f
cwc_en2  en2  0 15f
cwc_en3  en3  0 15f
cwc_sel0 sel0 0 15f
cwc_sel1 sel1 0 15f
cwc_sel2 sel2 0 15f
cwc_sel3 sel3 0 15f
cwc_pol0 pol0 0 15f
cwc_pol1 pol1 0 15f
cwc_pol2 pol2 0 15f
cwc_pol3 pol3 0 15f

* ------------------------------------------------------------------
* controller in Icarus
* ------------------------------------------------------------------
* One input and one output vector, each first node the vector's most
* significant bit. Outputs leave 5 ns after their clock edge, longer
* than the largest time step, so that d_cosim never cuts back a step
* that ngspice may then reject: Icarus cannot go back in time.
acapture [clk rst_n we addr3 addr2 addr1 addr0
+         wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8
+         wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+         flag_d3 flag_d2 flag_d1 flag_d0]
+        [halt_d clr_d en_d3 en_d2 en_d1 en_d0 sel_d3 sel_d2 sel_d1 sel_d0
+         pol_d3 pol_d2 pol_d1 pol_d0 irq_d
+         rdata_d15 rdata_d14 rdata_d13 rdata_d12 rdata_d11 rdata_d10 rdata_d9 rdata_d8
+         rdata_d7 rdata_d6 rdata_d5 rdata_d4 rdata_d3 rdata_d2 rdata_d1 rdata_d0] capture
.model capture d_cosim simulation="ivlng" sim_args=["capture.vvp"] delay=5n

* clock, reset and CPU interface
acpu [clk rst_n we addr3 addr2 addr1 addr0
+     wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8
+     wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0] cpu
.model cpu d_source input_file="vectors.txt"

* flags in, one threshold so that no level reads as unknown
aflag [flag0 flag1 flag2 flag3] [flag_d0 flag_d1 flag_d2 flag_d3] flagin
.model flagin adc_bridge in_low={vdd/2} in_high={vdd/2}

* controls out
apins [clr_d en_d0 en_d1 en_d2 en_d3 sel_d0 sel_d1 sel_d2 sel_d3 pol_d0 pol_d1 pol_d2 pol_d3]
+     [clr_a en_a0 en_a1 en_a2 en_a3 sel_a0 sel_a1 sel_a2 sel_a3 pol_a0 pol_a1 pol_a2 pol_a3] pinout
.model pinout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* read data and the stop bit, 0 and 1 V for the measurement
aread [rdata_d0 rdata_d1 rdata_d2 rdata_d3 rdata_d4 rdata_d5 rdata_d6 rdata_d7
+      rdata_d8 rdata_d9 rdata_d10 rdata_d11 rdata_d12 rdata_d13 rdata_d14 rdata_d15 halt_d]
+     [rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+      rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 halt] readout
.model readout dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

.save v(flag0) v(flag1) v(flag2) v(flag3) v(clr) v(halt)
.save v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
.save v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)

* The largest step is held to 2 ns, under the 5 ns output delay. HALT
* stops the transient and the script then quits with status 1, because
* the wrapper's later $fatal would leave ngspice's status at 0.
.control
set num_threads=1
stop when v(halt) > 0.5
tran 2n 26.6u 0 2n
wrdata cosim.txt v(flag0) v(flag1) v(flag2) v(flag3) v(clr) v(halt)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
let halted = vecmax(v(halt))
if halted gt 0.5
  echo "cosim: stopped on HALT"
  quit 1
end
echo "cosim: transient done"
.endc
.end
