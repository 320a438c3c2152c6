# Spectrum band rounded inward

nuthatch/spectrum.py sums the noise over the voice band, 300 Hz to 3.4 kHz, in whole bins.

## Failure

The band's edges were rounded inward (the first bin at or above 300 Hz, the last at or below
3.4 kHz). On a long record this drops a fraction of a bin, but a 2048-cycle record at 500 kHz
has bins of 244 Hz, and 3.4 kHz falls at bin 13.9. The transistor tone of
runs/tone-tt-2026-12-24-2048.txt (75.25 dB) was therefore counted over bins 2 to 13, and the
top slice, where a second-order loop's shaped noise is highest, was left out. No test put a
tone near either edge, so a band that started at 0 Hz passed as well.

## Fix

Each edge now goes to its nearest bin, and never below bin 2, where the Hann window's lobe
around DC ends. The analysis returns the band it used, and the model bench prints it
(band_low_hz and band_high_hz).

| Record | Bins | Band used |
|---|---|---|
| 2048 cycles | 2 to 14 | 488 Hz to 3418 Hz |
| 65536 cycles | 39 to 446 | 297.6 Hz to 3402.7 Hz |
| 2^20 cycles | 629 to 7130 | 299.9 Hz to 3399.8 Hz |

tests/test_spectrum.py puts coherent tones and spurs at each edge bin, one bin out and two
bins out, a 100 Hz tone that must stay out of the band, and a DC offset.

On the ideal loop equations (tests/idealloop.py, -3 dBFS in bin 5 of 2048 cycles, eight start
phases), bin 14 takes the SNDR down by 3.1 dB on average, by 0.4 to 6.0 dB for one record.
The per-cycle samples of the transistor tone run were not kept, so its SNDR is restated at the
next `make tone`.
