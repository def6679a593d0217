import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import production

POINTS = (-0.5, 0.5)
CG = 1e-12

# trimmed at 27 C and 1.8 V in the crossing's process, then converted at the crossing itself
result = production.trim_on_transistors(cg=CG)
print(f"trim_gain = {result.trim_gain}")
print(f"trim_offset = {result.trim_offset}")

flagged = []
for kx, conversion in zip(POINTS, production.convert(POINTS, CG, result, "point")):
    name = f"{'m' if kx < 0 else 'p'}{abs(kx) * 100:03.0f}"
    print(f"code_{name} = {conversion.code}")
    print(f"fractional_code_{name} = {conversion.fraction:.3f}")
    print(f"error_{name}_lsb = {conversion.code - 256 * kx:g}")
    print(f"err_{name} = {conversion.err}")
    flagged += [kx] * conversion.err
if flagged:
    sys.exit(f"conversions at Kx = {flagged} ended with ERR")
