# lvt acquisition at the CLK rate from VOUT = 0: one coarse segment more on each
# rising CLK edge while the last falling-edge decision is low; stops at the first high
from pathlib import Path

import numpy as np

SWEEP = Path(__file__).resolve().parents[2] / "build/studies/second_review/ss_sweep/run.log"

rows = [l.split() for l in open(SWEEP) if l[:1].isdigit() and "\t" in l]
v = np.array([float(r[1]) for r in rows])
per_um = np.array([float(r[4]) for r in rows])       # L = 0.5 um, ss, 27 C, VIN 0.7 V

def run(coarse_at_600mv, load=0.5e-3, c=1e-9, vref=0.6, dt=1e-10):
    shape = per_um / np.interp(0.6, v, per_um)
    on, vout, decision, t = 0, 0.0, 0, 0.0
    while t < 2e-6:
        step = round(t / dt)
        if step % 1000 == 500:                       # falling edge, comparator
            decision = int(vout > vref)
            if decision:
                return t, on, vout
        if step % 1000 == 0 and not decision and on < 4:
            on += 1                                  # rising edge, one more coarse segment
        i = on * coarse_at_600mv * np.interp(vout, v, shape)
        vout = max(0.0, vout + (i - load) * dt / c)
        t += dt

for name, coarse in (("plan step, 9 uA x 64", 576e-6), ("DC run, Wq 11 um x 64", 64 * 11 * np.interp(0.6, v, per_um))):
    t, on, vout = run(coarse)
    print(f"{name}: coarse segment {coarse*1e6:.0f} uA at 0.6 V, first high decision at {t*1e9:.0f} ns "
          f"with {on} on, VOUT {vout*1e3:.0f} mV, after one off {(on-1)*coarse*1e3:.2f} mA against 0.5 mA")
