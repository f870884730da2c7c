* ------------------------------------------------------------------
* front_end.spice  --  head bias, shifters, selector and comparator
* ------------------------------------------------------------------
* The head without its logic, with the drawn head's wire loads.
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
* wire loads of the drawn head
* ------------------------------------------------------------------
* Each is the drawn head's extracted capacitance on the net less the
* leaves' own, so that the block fits see the head's wiring.
cws_rs   RS      VSSA 2.2f
cws_rr   RR      VSSA 2.3f
cws_gs   GS      VSSA 3.1f
cws_gr   GR      VSSA 3.0f
cws_ins  INS     VSSA 3.1f
cws_inr  INR     VSSA 3.1f
cws_nf   NFOLLOW VSSA 3.6f
cws_pf   IBIAS   VSSA 4.6f
cws_ns   NSINK   VSSA 5.4f
cws_ps   PSOURCE VSSA 6.2f
cws_nb   NBIAS   VSSA 3.1f
cws_pb   PBIAS   VSSA 5.9f
cws_cmp  CMP     VSSA 1.9f
.ends model_front_end
