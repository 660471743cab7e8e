"""The controller's register map as the logic bench checks it (docs/registers.md is the
map; rtl/dotap_ctrl.sv's register block implements it). Addresses, reset values, the
fields' least values (a write below takes the least) and the bits of CTRL, STATE, STATUS
and LDET. The park scan's codes are read from rtl/dotap_ctrl.sv's parameters by one reader
(model/measure.py's scan_codes), never restated here."""
from pathlib import Path

from model.measure import ctrl_code, scan_codes

CTRL, FBAND, FTAP, TSET, TTRK, TLIM, TLOCK, LSTART = range(8)
STATUS, STATE, BAND, TAP, LATEV, LDET, LOSSN, LSHARE = range(8, 16)
RETRY = 0x10                 # RETRY [1:0] (LSTART[7:6] on the map of 16 addresses)
N_ADDR = 32                  # reg_addr[4:0]; 0x11 .. 0x1F reserved (read 0, writes ignored)
RESERVED = tuple(range(0x11, N_ADDR))

# CTRL bits (TRACK_DIS: the band's drift tracking off; TTRK_DIS: tap tracking in lock off)
FORCE_BAND, FORCE_TAP, TAP_RULE, TRACK_DIS, TTRK_DIS = 1, 2, 4, 8, 0x10
CLR_LOL, RESTART = 0x40, 0x80
MODE_BITS = 0x1F  # CTRL[4:0], kept by a write with a pulse bit

# FTAP: [2:0] the forced tap, [7:4] TRK_CNT (tap tracking's successive samples, at least 2)
TRK_CNT_LEAST = 2

# STATE[2:0]
S_RESET, S_ACQ, S_SCAN, S_REL, S_TAP, S_LOCKED = range(6)
STATE_NAMES = ("S_RESET", "S_ACQ", "S_SCAN", "S_REL", "S_TAP", "S_LOCKED")

# LDET bits: [0] loss_seen [1] harm_seen (write 1 to clear), [2] lol_retry [3] win_ok ...
# [7] share_seen (write 1 to clear: a loss by the share of bad samples)
LOSS_SEEN, HARM_SEEN, LOL_RETRY, SHARE_SEEN = 1, 2, 4, 0x80

# The park scan (the RTL's parameter defaults, read from rtl/dotap_ctrl.sv): its one probe
# (PROBE), the code picked when the probe is slower than the period (BAND_FAST, or BAND_LONG
# after vc_lo in one of the first three samples after the release of rst_n, first
# acquisition), and when it is not (the probe itself).
RTL = Path(__file__).resolve().parents[2] / "rtl" / "dotap_ctrl.sv"
PROBE, BAND_FAST, BAND_LONG = scan_codes(RTL)
# The start code and the acquisition's step up after a park scan (parameter defaults), and
# the band limit: every cell at its slowest sub-band (the band code of 8 bits, 0 .. 248).
L_START = ctrl_code("L_START", RTL)
ACQ_STEP = ctrl_code("ACQ_STEP", RTL)
L_MAX = 248
BAND_BITS = 5                # band[39:0]: eight cells of five bits (cell k band[5k+4:5k])

# Reset values of the rw registers (the RTL's parameter defaults).
RESET = {CTRL: 0x00, FBAND: 0x00, FTAP: 4 << 4,  # TRK_CNT, forced tap
         TSET: (4 << 4) | 5,      # SCAN_SETTLE, ACQ_SETTLE
         TTRK: (4 << 4) | 4,      # DWELL, BLANK
         TLIM: (4 << 4) | 8,      # HARM_CNT, LIMIT
         TLOCK: (8 << 4) | 3,     # LOSS_CNT, LOCK_CNT
         LSTART: L_START,         # L_START (the whole register)
         LSHARE: (8 << 4) | 3,    # SHARE_DEPTH, SHARE_WT
         RETRY: 3}                # RETRY
# Bits that read back as written (the rest read 0).
RW_MASK = {CTRL: MODE_BITS, FBAND: 0xFF, FTAP: 0xF7, TSET: 0xFF, TTRK: 0xFF, TLIM: 0xFF,
           TLOCK: 0xFF, LSTART: 0xFF, LSHARE: 0xFF, RETRY: 0x03}


def share(data):
    """(SHARE_WT, bucket depth B = 4 * SHARE_DEPTH) from LSHARE's value, clamped."""
    return max(data & 15, 1), 4 * max(data >> 4, 1)


def written(addr, data, old=0):
    """What a rw register reads after `data` is written (the clamps of the map); `old`:
    CTRL's value before (a write with clr_lol or restart leaves CTRL[4:0] as they were)."""
    data &= 0xFF
    if addr == CTRL:
        return (old & MODE_BITS) if data & (CLR_LOL | RESTART) else data & MODE_BITS
    if addr == FBAND:
        return min(data, L_MAX)
    if addr == FTAP:
        return (max(data >> 4, TRK_CNT_LEAST) << 4) | (data & 0x07)
    lo_hi = {TSET: (4, 3), TTRK: (4, 1), TLIM: (1, 1), TLOCK: (1, 1), LSHARE: (1, 1)}
    if addr in lo_hi:
        lo, hi = lo_hi[addr]
        return (max(data >> 4, hi) << 4) | max(data & 15, lo)
    if addr == LSTART:
        return min(data, L_MAX)
    if addr == RETRY:
        return max(data & 3, 1)
    raise ValueError(addr)


def trk_cnt(ftap):
    """TRK_CNT from FTAP's value (as read back)."""
    return ftap >> 4
