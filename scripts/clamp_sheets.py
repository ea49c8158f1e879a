# Writes the clamp_ota, mirror and startup schematics and symbols.
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet

# CLAMP OTA
s = Sheet('clamp_ota', 'CLAMP OTA')
s.mos('M1', 'nfet_01v8', 200, 850, 'diode', 'vg', 'tail', 'vss', 5, 13)
s.mos('M2', 'nfet_01v8', 900, 850, 'gate', 'vref', 'tail', 'vss', 5, 13)
s.text(1050, 820, 'M1, M2: W=5 L=13 (65 um2) so the input offset stays near 1 mV,\nbecause the array current moves about 1% per mV of vg')
s.stack('M3', 'pfet_01v8_lvt', 200, 0, 'vdd', 'diode', 'diode', 'vdd', 0.84, 20, 6, 'diode')
s.stack('M4', 'pfet_01v8_lvt', 900, 0, 'vdd', 'gate', 'diode', 'vdd', 0.84, 20, 6, 'load')
s.text(1050, -20, 'M3, M4: six W=0.84 L=20 in series, 101 um2 per load.\n'
       'Twice the pass W/L, so a load can source the whole tail\n'
       'even with gate pulled low and the OTA cannot latch there.\n'
       'Low-Vt like the pass, so diode sits near gate at balance.')
s.mos('MT1', 'nfet_01v8', 200, 1050, 'tail', 'nb', 'vss', 'vss', 4, 12)
s.mos('MT2', 'nfet_01v8', 900, 1050, 'tail', 'nb', 'vss', 'vss', 4, 12)
s.text(1050, 1020, 'MT1, MT2: two copies of the nb diode (W=4 L=12), tail = 2 x array current,\n'
       '178 pA at code 32 (tt), 72 to 354 pA over codes and corners')
s.mim('C1', 1750, 850, 'gate', 'vdd', 50, 50)
s.text(1800, 820, 'C1: 5 pF MIM from gate to vdd. It keeps its value at any bias,\n'
       'so gate follows a supply step and the pass Vsg is held.\n'
       'Smallest value that keeps 58 deg or more (ss, code 63).')
s.write(['vdd', 'vss', 'vref', 'vg', 'gate', 'nb'])

# MIRROR
s = Sheet('mirror', 'MIRROR')
s.stack('MP', 'pfet_01v8_lvt', 200, 0, 'vdd', 'vg', 'gate', 'vdd', 0.42, 20, 6, 'pass')
s.stack('MC', 'pfet_01v8_lvt', 900, 0, 'vdd', 'nb', 'gate', 'vdd', 0.42, 20, 6, 'copy')
s.text(1050, -20, 'MP (pass), MC (copy): six W=0.42 L=20 in series, 50 um2 each,\n'
       'sized for 36 to 177 pA. W/L of 1/286 puts Vsg at 0.13 to 0.57 V,\n'
       'so at 1.62 V gate stays 4 Ut below vdd and above the OTA tail.\n'
       'The series devices screen the copy from its drain at nb,\n'
       'so the copy stays within 1% of the array current.')
s.mos('MNB', 'nfet_01v8', 900, 850, 'nb', 'nb', 'vss', 'vss', 4, 12)
s.mos('MNC', 'nfet_01v8', 1600, 850, 'pb', 'nb', 'vss', 'vss', 4, 12)
s.mos('MPB', 'pfet_01v8', 1600, 650, 'pb', 'pb', 'vdd', 'vdd', 4, 12)
s.text(1750, 620, 'MNB, MNC, MPB: W=4 L=12 like every starve device of the ring (ratio 1),\n'
       'carrying the array current, 89 pA at code 32 (tt)')
s.write(['vdd', 'vss', 'gate', 'vg', 'nb', 'pb'])

# STARTUP
s = Sheet('startup', 'STARTUP')
s.stack('MD', 'pfet_01v8_hvt', 200, 0, 'vdd', 'sense', 'vg', 'vdd', 0.84, 8, 2, 'sense')
s.mos('MS', 'nfet_01v8', 200, 400, 'sense', 'vg', 'foot', 'vss', 0.42, 8)
s.mos('MF', 'nfet_01v8', 200, 520, 'foot', 'foot', 'vss', 'vss', 0.42, 8)
s.text(350, -20, 'MD: two hvt W=0.84 L=8 in series. Its 13 um2 of gate is the largest\n'
       'capacitance from vg to vdd, so it is kept small to limit the kick a supply\n'
       'step gives vg. The block still draws under 4 pA at 1.98 V and 70 C.\n'
       'MS over the diode MF lifts the trip to 0.78 to 0.81 V at 1.62 V\n'
       'and 1.01 to 1.05 V at 1.98 V.')
s.mim('C2', 600, 250, 'sense', 'vdd', 28, 28)
s.text(640, 300, 'C2: 1.6 pF MIM from vdd to sense. A fast return of the supply\n'
       'lifts vg by about 0.3 V through the gate of MD, up to the trip\n'
       'at 1.62 V, so sense rides up with vdd to fire kick all the same.')
s.mos('MI1', 'pfet_01v8_hvt', 1000, 0, 'kick_b', 'sense', 'vdd', 'vdd', 0.84, 8)
s.mos('MI2', 'nfet_01v8', 1000, 120, 'kick_b', 'sense', 'vss', 'vss', 0.42, 16)
s.mos('MI3', 'pfet_01v8_hvt', 1500, 0, 'kick', 'kick_b', 'vdd', 'vdd', 0.84, 8)
s.mos('MI4', 'nfet_01v8', 1500, 120, 'kick', 'kick_b', 'vss', 'vss', 0.42, 8)
s.text(1650, -20, 'MI1 to MI4: long hvt PMOS and long NMOS keep off-leakage\n'
       'and GIDL under 0.5 pA each at 70 C')
s.mos('MB1', 'pfet_01v8_hvt', 1000, 400, 'bias', 'kick_b', 'vdd', 'vdd', 0.84, 16)
s.mos('MB2', 'nfet_01v8', 1000, 520, 'bias', 'bias', 'vss', 'vss', 10, 0.5)
s.mos('MB3', 'nfet_01v8', 1500, 520, 'gate', 'bias', 'vss', 'vss', 0.42, 16)
s.text(1650, 400, 'MB1 to MB3: MB3 copies 1/760 of the MB1 current, 3 to 13 nA, while kick_b is low.\n'
       'The 5 pF on gate then falls at about 1 mV/us, so the pass turns on\n'
       'and releases kick before gate goes far below its working level.')
s.write(['vdd', 'vss', 'gate', 'vg', 'kick', 'kick_b'])
