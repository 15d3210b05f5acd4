# Beglif4: the cascade's transistor rows at every corner

Not recorded yet. `make cascade-corners` writes this file from its runs (`benches/cascade_corners.py`): the
cascade's response, THD at 1 Vpp and 10 kHz, and supply rejection on two mismatch seeds, at tt, ss_hot,
ss_cold and ff_cold. It has not been run on this design; `cascade_corners` stands in `signoff/pending` until
it is. This placeholder is hand-written, and the target overwrites it.
