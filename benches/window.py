"""Control window of VCTRL and the pump's preset levels, as fractions of VDD."""

# comparator thresholds: VLO is the slow edge, VHI the fast edge
LOW = 3 / 7
HIGH = 9 / 14

# release level, the window's middle
MID = 15 / 28

# band search level, 2/35 of VDD (40 mV at 0.7 V) inside the fast edge
SEARCH = 41 / 70
