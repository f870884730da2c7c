* ------------------------------------------------------------------
* idle_inputs.spice  --  rails at 1.80 V, grounds at 0 V
* ------------------------------------------------------------------
vrail0 rail_s0 0 1.8
vrail1 rail_s1 0 1.8
vrail2 rail_s2 0 1.8
vrail3 rail_s3 0 1.8
vlgnd0 lgnd_s0 0 0
vlgnd1 lgnd_s1 0 0
vlgnd2 lgnd_s2 0 0
vlgnd3 lgnd_s3 0 0
