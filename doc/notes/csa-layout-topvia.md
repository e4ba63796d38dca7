# First drawing of the CSA failed LVS

The first `layout/csa.tcl` passed the kit's DRC deck but not LVS: the Mf drains formed a net of their own, apart from `fb` (`signoff extract signoff/csa.toml csa`). The via stack from the drain strap up to Cf's TopMetal1 strap had every cut but TopVia1.

The script painted Magic's `via5` at the cut size, 0.42 um square. Magic writes TopVia1 cuts only where each one fits with 0.1 um of border inside the painted area, so it wrote none there. The stack now paints `via5` over the whole 0.62 um Metal5 pad, which gives one cut, and LVS matches.
