import math

SWEEP = [-30 + 2 * level for level in range(16)]


def rapp_points(gain_db, ip1db_dbm, steps, smoothness=2.0):
    # Rapp amplitude law with its 1 dB point placed at ip1db_dbm
    knee = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    points = []
    for pin in steps:
        x = knee * 10 ** ((pin - ip1db_dbm) / 20)
        drop = 10 * math.log10(1 + x ** (2 * smoothness)) / smoothness
        points.append((pin, pin + gain_db - drop))
    return points
