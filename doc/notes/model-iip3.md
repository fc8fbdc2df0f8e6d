# The model's IIP3

The model's IIP3 used to come from the mixer alone: two one-tone runs of a single mixer at -40
and -30 dBm gave the fall of its gain, and the model turned that fall into a third-order
coefficient. It read -5.7 dBm at tt in the CI run of commit 29127ed, against -11.2 dBm from the
twotone bench, 5.5 dB optimistic, because the LNA's own third-order distortion was missing.

## Fix

The coefficient set now runs the whole front-end (LNA and both mixers, with the package) in
receive mode at code zero with the twotone bench's two -40 dBm tones at LO + 25 and LO + 45 MHz
(`model/coefficients.py`, `two_tone_deck`). The run starts at the switching average, settles for
50 ns and records 200 ns, so IM3 at 5 MHz falls on its own bin. From the record:

- `gain_low_vv` is the lower of the I and Q conversion gains from the mixer input
  (lna_p - lna_n) to the baseband output at the first tone.
- `k3_v_per_v3` places the intercept, sqrt(gain_low / k3) at the mixer input, on the worse
  channel's IIP3 referred to the mixer input through `a_rx_v`.

The model (`model/sapiq.va`) prints IIP3 = 10 log(gain_low / k3 / a_rx^2), which is therefore the
front-end's worse-channel IIP3 at the corner. The coefficient set stops if IM3 stands less than
20 dB over the record's floor, because its IIP3 would then be only a bound.

The run takes the default 10 ps maximum step, where IM3 stood 30 to 36 dB over the floor, instead
of the twotone bench's 2 ps, which that bench needs for the IM2 floor.

## Runs

Study configuration `signoff/study/model-iip3.toml`, extracted mixer, working tree after commit
5980926. tt and ss_hot are the model IIP3 of the decision-window study
(`signoff/study/decision-window.toml`, which makes the whole coefficient set), ss_cold and ff_cold
the front-end two-tone run alone (bench `model_iip3_default_step`), whose worse-channel IIP3 is
the model's by construction. The twotone figures are from the CI run of commit 29127ed.

| Corner | Model IIP3 | twotone IIP3 | Difference | IM3 over the floor | CPU of the two-tone run |
|---|---|---|---|---|---|
| tt | -11.11 dBm | -11.2 dBm | 0.1 dB | 32.3 dB | 320 s |
| ss_hot | -10.94 dBm | -11.5 dBm | 0.6 dB | | |
| ss_cold | -11.81 dBm | -11.9 dBm | 0.1 dB | 36.0 dB | 386 s |
| ff_cold | -11.28 dBm | -10.9 dBm | 0.4 dB | 30.4 dB | 368 s |

Every corner is within 1 dB of the twotone bench. The CPU times were taken beside six to eight
other runs on the eight cores. The calibration bench prints model_gain_db and model_iip3_dbm at
every corner, and the README's results table sets them beside the rx and twotone figures of the
same CI run.
