* ------------------------------------------------------------------
* front_end.spice  --  head bias, shifters, selector and comparator
* ------------------------------------------------------------------
* The head without its logic, with the wire estimates of nowsem_head.
* The pairs' common sink and source nodes and the comparator's NBIAS
* line leave the block on both sides, so the deck can put ammeters in
* them.
.subckt model_front_end VDDA VSSA RAIL LGND VREFH VREFL IBIAS SEL CMP
+ NSINK NSINK_B PSOURCE PSOURCE_B NBIAS NBIAS_B

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
xbias   VDDA VSSA IBIAS SEL NBIAS_B PBIAS NFOLLOW NSINK_B PSOURCE_B nowsem_head_bias
xrail   VDDA VSSA RAIL VREFH NFOLLOW NSINK RS RR                 nowsem_shift_rail
xground VDDA VSSA LGND VREFL IBIAS PSOURCE GS GR                 nowsem_shift_ground
xselect VDDA VSSA SEL RS RR GS GR INS INR                        nowsem_select
xcmp    VDDA VSSA INS INR NBIAS PBIAS CMP                        nowsem_comparator

* ------------------------------------------------------------------
* estimated wire loads, as in nowsem_head
* ------------------------------------------------------------------
cws_rs   RS      VSSA 8f
cws_rr   RR      VSSA 8f
cws_gs   GS      VSSA 8f
cws_gr   GR      VSSA 8f
cws_ins  INS     VSSA 6f
cws_inr  INR     VSSA 6f
cws_nf   NFOLLOW VSSA 10f
cws_pf   IBIAS   VSSA 10f
cws_ns   NSINK   VSSA 5f
cws_ps   PSOURCE VSSA 5f
cws_nb   NBIAS   VSSA 5f
cws_pb   PBIAS   VSSA 5f
cws_cmp  CMP     VSSA 2f
.ends model_front_end
