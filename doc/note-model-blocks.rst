====================================
Note: block decks of the noise model
====================================

1. Pins driven by ideal current sources
=======================================

The first filter deck of the model fed the bias into the pins from two
current sources in place of the bias mirror's copies. It read the core's
output noise at a constant 21.65 nA as 37.0 pA rms, while a .noise run of
the whole channel at the same bias gives the core 40.4 pA rms (scratch decks
at tt on the extracted core, this revision). The model's SNR at 10 nA came
out 0.47 dB above the transistors'.

The core's noise at out depends on what drives the pins. With the bias
mirror's pfet copies on the pins, the filter deck gives the core 40.4 pA rms
again, to three digits. The filter deck therefore keeps the bias mirror on
the pins (dyn = 0, ibias at the characterized bias) and counts only the core,
input, tuning and source devices there. The bias mirror's own noise is taken
in its own deck, where the pins are held at the filter deck's pin voltage,
and reaches out through the filter's pin transfer. The agreement at 10 nA
went from 0.47 dB to 0.10 dB at tt.

2. Noise against bias is not a quadratic
========================================

Each block's noise power was first fitted as gamma + alpha I_b + beta I_b^2
per frequency, the form that shot noise gives to devices whose currents are
fixed or follow the bias. The core's integrated power over 15 nA to 4 uA
goes as I_b^1.87, and the fit left errors of up to 30 % in power at 1 uA,
because the state devices leave weak inversion at the top and flicker noise
follows the kit's own law. The model now takes each block's density at five
characterized biases (15 nA, 40 nA, 200 nA, 1 uA and 4 uA) and goes as a
power of the bias between them, with the local exponent from the two
neighbouring densities.
