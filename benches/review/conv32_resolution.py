"""Review case 3: what an N = 32 conversion can show about a per-cycle charge loss."""

VREF = 1.2
CREF = 150e-15
CINT = 3e-12
QREF = 2 * VREF * CREF
LSB_1024 = 0.6e-12 * VREF / 1024


def convert(dc, cycles, loss=0.0):
    state = 0.0
    ones = 0
    for _ in range(cycles):
        decision = 1 if state > 0 else -1
        ones += decision > 0
        state += VREF * dc - loss - decision * QREF
    return ones, state


def signal_charge(ones, state, cycles):
    # residue plus the reference packets of the decisions actually taken
    return state + QREF * (2 * ones - cycles)


for loss in (7e-15, 0.7e-15):
    points = [(-0.25 + 0.5 * k / 400) * 1e-12 for k in range(401)]
    differ = worst = 0
    error_1024 = []
    gaps = []
    for dc in points:
        ideal32 = convert(dc, 32)
        lossy32 = convert(dc, 32, loss)
        step = abs(ideal32[0] - lossy32[0])
        differ += step > 0
        worst = max(worst, step)
        ideal, lossy = convert(dc, 1024), convert(dc, 1024, loss)
        error_1024.append(ideal[0] - lossy[0])
        gaps.append(signal_charge(*ideal32, 32) - signal_charge(*lossy32, 32))
    mean_1024 = sum(error_1024) / len(error_1024)
    print(f"loss {loss * 1e15:.1f} fC per cycle ({loss / LSB_1024:.2f} LSB at N = 1024)")
    print(f"  N = 32: counts differ at {differ} of {len(points)} points, by at most {worst}")
    print(f"  N = 32: expected shift {loss / (32 * LSB_1024):.2f} count")
    print(f"  N = 1024: mean count error {mean_1024:.2f}, range {min(error_1024)} to {max(error_1024)}")
    print(f"  N = 32: signal charge gap {min(gaps) * 1e15:.1f} to {max(gaps) * 1e15:.1f} fC, "
          f"{min(gaps) / CINT * 1e3:.2f} mV differential or more")

print(f"one count at N = 32: {0.6e-12 / 32 * 1e15:.2f} fF, {1024 / 32:.0f} LSB at N = 1024")
print(f"LSB at N = 1024: {LSB_1024 * 1e15:.3f} fC, 32 of them {32 * LSB_1024 * 1e15:.1f} fC")
