* kosa-pulse channel top level

.subckt kosa_channel DET INJ VTH IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD CLR HIT SHOUT VDD VSS

* bias mirrors, baseline, DAC lines and feedback gate; replica loop closed here
xbias IBIAS PD vbn vbp vunit vhys vbl vpsrc vcasp vcasn vfb vfbr vfbr VDD VSS bias

* charge-sensitive amplifier, loop closed here
xcsa DET INJ csa_out csa_out sfo vpsrc vcasp vcasn vfb vbn vbp VDD VSS csa

* shaper, loop closed here
xshaper sfo sh sh vbl vbn vbp VDD VSS shaper

* discriminator and trim DAC
xcore sh VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dout vbp vunit vhys VDD VSS core

* hit latch
xlatch dout CLR PD HIT VDD VSS latch

* test buffer, loop closed here
xtbuf sh SHOUT SHOUT vbn vbp VDD VSS tbuf

* estimated wire loads between blocks
xwdet DET VSS cparasitic C=10f
xwcsa csa_out VSS cparasitic C=3f
xwsfo sfo VSS cparasitic C=5f
xwsh sh VSS cparasitic C=10f
xwvbl vbl VSS cparasitic C=5f
xwvbn vbn VSS cparasitic C=10f
xwvbp vbp VSS cparasitic C=10f
xwvunit vunit VSS cparasitic C=5f
xwvhys vhys VSS cparasitic C=3f
xwvfb vfb VSS cparasitic C=5f
xwdout dout VSS cparasitic C=2f

.ends kosa_channel
