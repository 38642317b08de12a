* levels of the core's filtered gates, forced while an awake run finds its operating point
* The channel is never awake without a wake-up before it: the filters of both stages settle
* through their bypasses and are then cut, each leaving its switch's charge on its gate. A bench
* that starts awake first wakes the channel from sleep, reads these levels and sets them here;
* .ic holds them while the operating point is found and frees them at the start of the transient.
* The node names are the schematic core's (hierarchical); the extracted core flattens them with
* underscores. Each level is named h_ and its node's path, so a deck can set them all in a loop.
* The defaults are only the starting guess of that first wake-up run, which overwrites them.
.param h_xshp_ref=1.28 h_xshp_fbf=0.5
+ h_xpre_sinkgate=0.83 h_xpre_loadgate=0.70 h_xpre_repgate=0.64
.ic v(xp.xch.xcore.xshp_ref)={h_xshp_ref}
+ v(xp.xch.xcore.xshp_fbf)={h_xshp_fbf}
+ v(xp.xch.xcore.xpre_sinkgate)={h_xpre_sinkgate} v(xp.xch.xcore.xpre_loadgate)={h_xpre_loadgate}
+ v(xp.xch.xcore.xpre_repgate)={h_xpre_repgate}
