* ------------------------------------------------------------------
* nowsem_head.spice  --  one probe head with wire estimates
* ------------------------------------------------------------------

.subckt nowsem_head VDDA VSSA RAIL LGND VREFH VREFL IBIAS EN SEL POL CLR LOCKN FLAG

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
xbias   VDDA VSSA IBIAS SEL NBIAS PBIAS NFOLLOW NSINK PSOURCE nowsem_head_bias
xrail   VDDA VSSA RAIL VREFH NFOLLOW NSINK RS RR           nowsem_shift_rail
xground VDDA VSSA LGND VREFL IBIAS PSOURCE GS GR           nowsem_shift_ground
xselect VDDA VSSA SEL RS RR GS GR INS INR                  nowsem_select
xcmp    VDDA VSSA INS INR NBIAS PBIAS CMP                  nowsem_comparator
xlogic  VDDA VSSA CMP POL EN CLR LOCKN FLAG                nowsem_head_logic

* ------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------
* Signal and replica wires run the same length to the selector.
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
cws_flag FLAG    VSSA 3f
.ends nowsem_head
