* ------------------------------------------------------------------
* nowsem_head.spice  --  one probe head with wire estimates
* ------------------------------------------------------------------

.subckt nowsem_head VDDA VSSA RAIL LGND VREFH VREFL IBIAS EN SEL POL CLR LOCKN FLAG

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
xbias   VDDA VSSA IBIAS SEL NBIAS PBIAS NFOLLOW PFOLLOW   nowsem_head_bias
xrail   VDDA VSSA RAIL VREFH NFOLLOW RS RR                nowsem_shift_rail
xground VDDA VSSA LGND VREFL PFOLLOW GS GR                nowsem_shift_ground
xselect VDDA VSSA SEL RS RR GS GR INS INR                 nowsem_select
xcmp    VDDA VSSA INS INR NBIAS PBIAS CMP                 nowsem_comparator
xlogic  VDDA VSSA CMP POL EN CLR LOCKN FLAG               nowsem_head_logic

* ------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------
* The signal and replica nets carry equal loads so that their settling
* stays matched after a SEL change.
cws_rs   RS      VSSA 8f
cws_rr   RR      VSSA 8f
cws_gs   GS      VSSA 8f
cws_gr   GR      VSSA 8f
cws_ins  INS     VSSA 6f
cws_inr  INR     VSSA 6f
cws_nf   NFOLLOW VSSA 10f
cws_pf   PFOLLOW VSSA 10f
cws_nb   NBIAS   VSSA 5f
cws_pb   PBIAS   VSSA 5f
cws_cmp  CMP     VSSA 2f
cws_flag FLAG    VSSA 3f
.ends nowsem_head
