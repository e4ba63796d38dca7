# Density errors of the routed counter

The stock flow routes `kosa_count` with no routing violation, but the kit's DRC deck, which the flow runs, reports 15 global density errors on the 160 um by 160 um block without fill. The flow's metal fill (`USE_FILL`) cleared the TopMetal and the Metal4 and Metal5 fill rules, and 11 errors remain: Activ (35 to 55%) at 17%, GatPoly (at least 15%) at 12%, Metal1 to Metal5 (35 to 60%) at 14 to 28%, and the Metal1 to Metal3 fill rules.

The kit's own filler script adds no shape to the block, because it fills only inside the seal ring (`EdgeSeal`), which a macro does not have. The errors are left standing, and the row `route_violations` stays open with this reason.
