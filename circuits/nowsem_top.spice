* ------------------------------------------------------------------
* nowsem_top.spice  --  four heads, shared bias and lockout
* ------------------------------------------------------------------

.subckt nowsem_top VDDA VSSA RAIL0 RAIL1 RAIL2 RAIL3 LGND0 LGND1 LGND2 LGND3
+ VREFH0 VREFH1 VREFH2 VREFH3 VREFL0 VREFL1 VREFL2 VREFL3
+ EN0 EN1 EN2 EN3 SEL0 SEL1 SEL2 SEL3 POL0 POL1 POL2 POL3 CLR
+ FLAG0 FLAG1 FLAG2 FLAG3 ANY

* ------------------------------------------------------------------
* heads
* ------------------------------------------------------------------
xhead0 VDDA VSSA RAIL0 LGND0 VREFH0 VREFL0 IBIAS0 EN0 SEL0 POL0 CLR LOCKN FLAG0 nowsem_head
xhead1 VDDA VSSA RAIL1 LGND1 VREFH1 VREFL1 IBIAS1 EN1 SEL1 POL1 CLR LOCKN FLAG1 nowsem_head
xhead2 VDDA VSSA RAIL2 LGND2 VREFH2 VREFL2 IBIAS2 EN2 SEL2 POL2 CLR LOCKN FLAG2 nowsem_head
xhead3 VDDA VSSA RAIL3 LGND3 VREFH3 VREFL3 IBIAS3 EN3 SEL3 POL3 CLR LOCKN FLAG3 nowsem_head

* ------------------------------------------------------------------
* shared blocks
* ------------------------------------------------------------------
xbias    VDDA VSSA IBIAS0 IBIAS1 IBIAS2 IBIAS3                 nowsem_bias
xlockout VDDA VSSA FLAG0 FLAG1 FLAG2 FLAG3 LOCKN ANY          nowsem_lockout

* ------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------
* Bias lines run from the core to each head; the lockout line runs back
* past all four.
cwt_ib0  IBIAS0 VSSA 40f
cwt_ib1  IBIAS1 VSSA 40f
cwt_ib2  IBIAS2 VSSA 40f
cwt_ib3  IBIAS3 VSSA 40f
cwt_f0   FLAG0  VSSA 15f
cwt_f1   FLAG1  VSSA 15f
cwt_f2   FLAG2  VSSA 15f
cwt_f3   FLAG3  VSSA 15f
cwt_lock LOCKN  VSSA 30f
cwt_any  ANY    VSSA 5f
.ends nowsem_top
