# Pitches read off the placed rows of three layouts (the hand design, the seed of keigm size
# and the first sized design), in um. Fingers of one group share their guard ring, so a
# transistor finger takes its L plus FINGER; the native devices keep a wider spacing.
FINGER = 1.47
NATIVE = 1.40
RESISTOR = 5.82  # plus L
MIM = 1.86  # plus W
ACROSS = {"nmos": 1.79, "native": 1.79, "pmos": 1.84, "resistor": 2.01, "capacitor": 0.40}  # across the row, plus W or L


def along(device):
    w, l = device.parameters["w"], device.parameters["l"]
    if device.kind == "resistor":
        return l + RESISTOR
    if device.kind == "capacitor":
        return w + MIM
    return l + FINGER + (NATIVE if device.kind == "native" else 0.0)


def across(device):
    w, l = device.parameters["w"], device.parameters["l"]
    if device.kind == "resistor":
        return ACROSS["resistor"]
    if device.kind == "capacitor":
        return l + ACROSS["capacitor"]
    return w + ACROSS[device.kind]
