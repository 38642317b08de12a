* levels of the core's held gates, forced while an awake run finds its operating point
* The channel is never awake without a wake-up before it: during the wake-up the shaper samples
* ref from in, and the filters of both stages settle through their bypasses; each is then held,
* switch charge included. The solver's own operating point has none of those ties and leaves these
* gates where their switches' junctions put them, a state the channel never reaches. A bench that
* starts awake first wakes the channel from sleep, reads these levels and sets them here; .ic
* holds them while the operating point is found and frees them at the start of the transient, as
* the hold does. The node names are the extracted core's. Each level is named h_ and its node's
* name, so a deck can set them all in one loop. The defaults are only the starting guess of that
* first wake-up run, whose sample overwrites them.
.param h_xshp_ref=1.28 h_xshp_fbf=0.5
+ h_xpre_sinkgate=0.83 h_xpre_loadgate=0.70 h_xpre_repgate=0.64
.ic v(xp.xch.xcore.xshp_ref)={h_xshp_ref}
+ v(xp.xch.xcore.xshp_fbf)={h_xshp_fbf}
+ v(xp.xch.xcore.xpre_sinkgate)={h_xpre_sinkgate} v(xp.xch.xcore.xpre_loadgate)={h_xpre_loadgate}
+ v(xp.xch.xcore.xpre_repgate)={h_xpre_repgate}
