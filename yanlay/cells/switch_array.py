"""The regulator's switch array: coarse, medium, fine, quivering and proportional banks of pfet_01v8_lvt."""

from ..switcharray import Bank, SwitchArray

NAME = "switch_array"
WQ = 19.6
L = 0.6
BANKS = [
    Bank("coarse", "G_C", (64, 64, 64, 64), True),
    Bank("medium", "G_M", (16, 16, 16, 16), True),
    Bank("fine", "G_F", (4, 4, 4, 4), True),
    Bank("quiver", "G_Q", (0.25, 0.5, 1, 2, 4), False),
    Bank("proportional", "G_P", (1,), False),
]
PORTS = ["VIN", "VOUT"] + [port for bank in BANKS for port in bank.ports()]


def build(sizes=None):
    size = {"wq": WQ, "l": L, **(sizes or {})}
    return SwitchArray(NAME, size["wq"], size["l"], BANKS)
