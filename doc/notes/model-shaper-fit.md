# Model missed the channel with an ideal shaper

The first model bench described the shaper as an ideal CR-RC, -s C1 Rf / ((1 + s tau1)(1 + s tau2)), with one extra pole for the OTA, fitted to the shaper's AC response from 1 kHz to 20 MHz. The fit left a residual of 17% on the log of the transfer, and the model read 4.6 to 5.2% above the channel at tt (`signoff sim signoff/channel.toml model --corner tt`, front end schematic, core extracted), against the 5% of the specification's model agreement row. The OTA's finite gain-bandwidth and the capacitance of its inverting input (the 20 um / 2 um input pair) lower the peak by about 5%, and a lone pole can't describe that together with the feedthrough above 5 MHz.

The shaper is now modelled around an OTA of gain w_u / s, with C_vm on its inverting input, and fitted from 1 kHz to 3 MHz after C1 and Rs are taken from the input admittance below 30 kHz. The fit residual fell to 0.55% and the largest error at tt to 1.1%.

With the CSA fitted from pulses of 1640 and 3300 e, the model also read 2.6% above the channel at 330 e at fast_hot, because the CSA's open-loop gain there is lowest at rest and rises with the signal. The CSA is now fitted from 330 and 3300 e, which spans the range of the row, and the largest error at fast_hot fell to 1.9%.
