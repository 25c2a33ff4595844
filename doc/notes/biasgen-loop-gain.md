# biasgen: too little loop gain

## What failed
With a simple symmetrical OTA (L = 1 um loads) the loop gain at DC was 16 dB at tt. The replica settled at gR_L = 0.874 against a divider ratio of 0.909.

## Cause
The output resistance was about 340 kohm. With a 50 mV test step the comparison gives only about 0.2 V/V per volt of vbn, so the static error was several percent.

## Fix
We used L = 3 um mirrors and added NMOS and PMOS cascodes at the output (MA9, MA10). The loop gain is now 28 to 43 dB over the four corners. The phase margin stays near 90 degrees because the dominant pole is the vbn load.
