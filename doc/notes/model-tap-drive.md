# Model: tap 0 lagged the transistors by 3 degrees

## What failed

The first model took each tap's bit weights from the tap alone, driven with an exactly differential 1 V at its inputs and quiet bias lines. Against the whole canceller at `tt` (agree bench, schematic cells with the extracted line, `signoff sim ... agree --corner tt`) taps 1 to 3 agreed within 1.0 degree and 0.12 dB, but tap 0 read 3.1 to 3.2 degrees ahead of the transistors at every code and in both signs, 0.14 dB at worst.

## Cause

Tap 0 hangs on the phase splitter. Its two outputs come from a drain and a source, so they are not exact opposites, and the tap's pairs turn the common-mode part into current. The bias line of the taps also carries a little of the signal. The stage followers drive taps 1 to 3 with a much better balanced signal, so those taps barely noticed. A first guess, that the tap's gate capacitance loads the splitter more at full scale, was measured and is small: 0.15 % and 0.01 degree at the splitter output at `tt`. The model keeps that loading anyway, as a per-tap factor on the node.

## Fix

The model bench now runs the tuned line once with every tap at code zero, reads the signal on every input and bias pin of every tap, and drives each lone tap with that mix, scaled to 1 V differential. At `tt` tap 0 then agrees within 0.04 dB and 0.1 degree, and the worst of all taps is about 0.1 dB and 0.4 degree (tap 3 at -63).
