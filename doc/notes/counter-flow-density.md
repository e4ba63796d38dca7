# Density errors of the routed counter

The stock flow routes `kosa_count` with no routing violation, but the kit's DRC deck, which the flow runs, reported 15 global density errors on the 160 um by 160 um block without fill. The flow's metal fill (`USE_FILL` with the platform's `fill.json`) cleared the TopMetal and the Metal4 and Metal5 fill rules, and 11 errors remained: Activ (35 to 55%) at 17%, GatPoly (at least 15%) at 12%, Metal1 to Metal5 (35 to 60%) at 14 to 28%, and the Metal1 to Metal3 fill rules. The kit's own filler script adds no shape to the block, because it fills only inside the seal ring (`EdgeSeal`), which a macro does not have.

The block now fills itself in `flow/run.sh`. The rows take the kit's wide fill cells, and `flow/fill.py` draws the filler layers into the final GDS with the keep-outs of the kit's filler macros, over the whole block instead of inside a seal ring. The attempts, each a full `flow/run.sh` run unless noted:

| Fill | Activ | GatPoly | Metal1 to Metal5 | DRC violations |
|---|---|---|---|---|
| `fill.json`, rows with `sg13g2_fill_1` and `sg13g2_fill_2` | 17.0% | 12.1% | 15.0, 14.3, 16.2, 25.7, 27.9% | 11 |
| rows with `sg13g2_fill_8` and `sg13g2_fill_4` first, `fill.py` with the kit's shape sizes (3.4 um Activ squares under 5 um GatPoly bars, metal squares at the default distances of 1.5 and 2 um) | 33.3% | 25.4% | 30.1, 30.7, 28.6, 36.9, 36.9% | 4 (Activ, Metal1 to Metal3) |
| the kit's Activ pattern also turned upright (fill of the routed GDS alone) | 35.1% | 25.9% | | not checked |
| 4.4 um Activ blocks in both orientations, metal distances 1.0, 0.6, 0.8, 1.2 and 1.2 um with bars between squares | 40.0% | 26.1% | 43.2, 46.2, 43.8, 46.9, 47.4% | 0 |

The wide fill cells alone raised Activ from 17.0 to 19.5% and GatPoly from 12.1 to 16.3%. Filler Activ can only go into the 17.5 um margin around the core, because the cells and the NWell edges of the rows leave no room for it in the core. Only two of the kit's 3.4 um squares with their 5 um bars fit across that margin, and Activ stopped near 35%, so the Activ blocks are 4.4 um wide, under the deck's 5 um limit, and their GatPoly bars overhang them by 0.3 um on each side. The kit's metal macro lets you set its distance between 0.42 um and any larger value. At its defaults the wiring keep-outs left Metal1 to Metal3 near 30%, and bars of 4 um by 2 um take the 2.5 um bands between the rails of the fill cells.

A smaller die was not tried. The platform's power ring needs the 17.5 um core margin, so a smaller core leaves a larger share of the block to the margin, which only filler can cover.

The kit's full deck (`sg13g2_maximal.lydrc`) gives 0 errors on the filled block and 14 density errors on the same block without the layer fill, and no other rule fails. In a copy of the filled GDS with one Metal2 filler square 0.2 um from a wire and one 0.5 um wide, its filler rules reported 5 errors (`M2Fil.a1`, `M2Fil.b`, `M2Fil.c`), which the flow counts among its DRC violations. With the fill and the full deck the flow took 2 min 14 s and 2 min 41 s in two runs on 2 cores.
