Bootstrap discharge and the common-mode shift
=============================================

Two attempts on the leakage row of the multiplexer slowed the turn-off of the ADC's
bootstraps, and each broke the row sampling_common_mode
(``signoff sim signoff/readout.toml sampling --corner tt,slow_cold,fast_hot``):

- A third 1 um device in every discharge stack cut the leakage from the boosted gate from
  0.79 to 0.46 nA at fast_hot, and the floor devices went from 0.5 to 0.3 um. The shift
  between the common modes of 0.47 and 0.13 V read 1.257 LSB at fast_hot against 0.093 LSB
  before. With the discharge stack back at two devices it read 0.23 LSB, and with the floors
  back at 0.5 um 0.14 LSB (the same bench at fast_hot alone).
- The top-plate bootstraps at half the discharge width, on the reasoning that they drive two
  gates against five, read -3.29, -2.38 and -7.86 LSB at tt, slow_cold and fast_hot. With
  them back at full width the same design read 0.057 and 0.104 LSB at tt and fast_hot.

The sampling phases leave one delay of about 1 ns at tt between the opening of the top plates
and that of the bottom plates, and less at fast_hot. A slower discharge of a boosted gate eats
into it, most likely so that the top plate is not yet off when the bottom plates open, and the
charge that the switches inject then follows the input's common mode. We did not isolate the
mechanism further.

Every bootstrap keeps its discharge stack of two 1 um devices behind the cascode and its 0.5 um
floors. A change to the discharge path or to the floors of bootstrap must be run on the
sampling bench at every corner before anything else.
