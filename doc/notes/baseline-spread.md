# Threshold spread before trim came from the baseline's current

The first channel spread its untrimmed threshold by 76.0 e rms over 16 seeds at tt (`trim`, core schematic), against a budget of 35 e. A breakdown by block (bench `spread`, 16 seeds at tt, schematic) gave 6.06 mV rms on `vbl` alone, 0.73 mV on the shaper's offset and 1.39 mV on the discriminator, so the baseline was nearly all of it.

Only 3.6 mV of the 6.06 mV was the `vbl` diode's own threshold (0.3 um by 4 um). The rest was its current. The 0.5 uA feed came through the `vbn` reference, which sits in moderate inversion (gm/I near 18 per volt), then the `vbp` mirror, all in 2 um by 2 um units, so the feed current spread by about 4%. The diode runs at gm/I near 8 per volt and turns that into about 5 mV.

The reference diode is now two composite units, each two 2 um by 2 um devices in series by two in parallel, so the same current per unit sees four times the area. The baseline has its own feed, three by three units of the reference, into a PMOS mirror in strong inversion (2 um by 8 um, gm/I near 5 per volt). The diode is 2.5 um by 25 um. The `vbl` spread fell to 1.84 mV rms and the threshold's rising trip to 2.45 mV rms (`spread`, 16 seeds at tt, schematic). The composite reference sits 2.6 mV higher than a single unit, so every mirror of `vbn` carries about 5% more current, and power at tt rose from 56.2 to 60.2 uW (`power`, tt, schematic).

With the rebuilt bias block merged and the drawn core in the channel, the channel sign-off run (`signoff run signoff/channel.toml`, front end schematic, core extracted, 16 samples at tt) gives 2.03 mV rms on `vbl`, 0.68 mV on the shaper's offset and 1.40 mV on the discriminator (`spread`), and a threshold spread of 26.3 e rms before trim and 4.7 e rms after it (`trim`), against 76.0 e before the change. Power at tt is 66.9 uW (`power`), up from 60.2 uW mostly through the `vfb` replica, which now copies one sixth of the input branch (about 4.4 uA at tt).
