* ------------------------------------------------------------------
* nowsem_head.spice  --  one probe head from its six leaves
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

.ends nowsem_head
