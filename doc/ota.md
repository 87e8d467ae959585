# OTA requirements

Each integrator of the biquad uses one fully balanced two-stage Miller OTA with continuous-time common-mode feedback. The OTA is not built yet. This page holds the figures it must meet at every corner, loaded by its quads and capacitors, so that the cell and its bench can be checked against them when they exist.

| figure | requirement |
| --- | --- |
| DC gain | 80 dB or more |
| unity-gain frequency | 200 kHz or more |
| phase margin, differential and common-mode loops | 60 degrees or more |
| supply current, CMFB included | 3 uA or less |
| output swing of integrator A, per side | 122 mV plus 14 times the input offset |
| output swing of integrator B, per side | 100 mV |

## Output swing

Integrator A swings more than the output. In the passband the virtual ground of integrator B forces G12 VA = GQ Vout, so integrator A carries 13/9 = 1.44 times the output. At the notch the output is zero and integrator A carries the whole 100 Hz input instead.

We design for the largest interference equal to the largest signal, 200 mVpp differential at the input. A 10 Hz signal at that level puts 144 mV differential on integrator A, and the 100 Hz interference adds 100 mV, so integrator A peaks at 244 mV differential, or 122 mV per side. The OTA's input offset appears at its output multiplied by one plus the self-admittance of the quads on its virtual ground over the feedback conductance, which is 6 to 14 times with (gA + gB) / G between 2.5 and 6 (quad bench on the extracted quad at the six corners, `signoff run signoff/notch.toml`). Integrator A must therefore swing 122 mV plus 14 times the offset per side before it clips. If it clips, the interference no longer cancels at the notch and the signal distorts, while the THD row (10 Hz alone) and the depth row (100 Hz alone) still pass. A two-tone transient bench at every corner will apply both tones and check the 100 Hz rejection and the 10 Hz distortion together.
