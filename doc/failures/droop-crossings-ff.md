# Droop rows missed at two fast crossings

`make crossings` on commit 35866a8 ran the model's droop cases at every point of the ranges for the first time. Two points miss the droop rows that hold at tt, ss and ff and at every other point that ran:

| Point | ramp_freezes | droop_case_failures |
|---|---|---|
| ff, 0.665 V, -40 °C | 2 | 2 |
| ff, slow passives (0.735 V, -40 °C) | 6 | 0 |

Both are at the fast process and -40 °C. The logs of those runs (`build/run/crossings/<point>/blocks/droop/model_droop.log`) have not been read yet, so the cause is not known, and no fix has been tried. Both stand in `signoff/pending` as `crossing-droop-ff-cold-low`.
