* levels of the core's held gates, forced while an awake run finds its operating point
* The channel is never awake without a wake-up before it: during the wake-up the shaper
* samples its trim and reference with g tied to pre, and the filters of both stages settle
* through their bypasses; each is then held on its capacitor, switch charge included. The
* solver's own operating point has none of those ties and leaves these gates where their
* switches' junctions put them, a state the channel never reaches (design notes, the woken
* state). A bench that starts awake first wakes the channel from sleep, reads these levels and
* sets them here; .ic holds them while the operating point is found and frees them at the
* start of the transient, as the hold does. The node names are the extracted core's.
* The defaults are only the starting guess of that first wake-up run, whose sample overwrites them.
.param h_tg=1.28 h_ref=1.28 h_mg=0.77 h_lss=0.68 h_fn=0.64 h_sink=0.83 h_load=0.70 h_rep=0.64
.ic v(xp.xch.xcore.xshp_tg)={h_tg} v(xp.xch.xcore.xshp_ref)={h_ref} v(xp.xch.xcore.xshp_mg)={h_mg}
+ v(xp.xch.xcore.xshp_lssgate)={h_lss} v(xp.xch.xcore.xshp_fngate)={h_fn}
+ v(xp.xch.xcore.xpre_sinkgate)={h_sink} v(xp.xch.xcore.xpre_loadgate)={h_load}
+ v(xp.xch.xcore.xpre_repgate)={h_rep}
