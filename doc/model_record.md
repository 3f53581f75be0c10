# Model record: pseudo-random polarity burst

This record was made by `make model-record`. It drives the real-number model with 1000 Gaussian monocycles (sigma 24.5 ps, 6.5 GHz centre, 200 mV peak EMF, 5 ns apart, the first at 10 ns) with EN high from the start and MUTE low. The polarity of each impulse is the next bit of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 44257), and POL changes half a period before its impulse, in the gap. The parameters are read from `model/params_tt.txt`, whose first line says how they were made.

Each output pulse is correlated with its correctly signed source pulse over one period centred on it, after the best delay, as the burst bench does on transistors. A sign error is a pulse whose best correlation with the wrong sign is the larger one, or whose correlation is below 0.5. The spectrum is that of the whole differential output, smoothed over 100 MHz, beside that of the correctly signed source.

| Figure | Value |
|---|---|
| Impulses | 1000 |
| Sign errors | 0 |
| Lowest pulse correlation | 0.9993 |
| Mean pulse correlation | 0.9993 |
| Spectrum peak | 6.72 GHz (source 6.40 GHz) |
| -10 dB band | 1.39 to 14.22 GHz (source 1.30 to 14.29 GHz) |
| Energy inside 3.1 to 10.6 GHz | 78.5 % |
| Largest line at a multiple of 200 MHz, over its neighbours | 0.4 dB |

![Output spectrum](model_spectrum.png)
