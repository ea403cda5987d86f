# Gyrator-bias DAC device list

import schematic
from schematic import compact
from aivco_core import cap, res

D = dict(rdac=30400, rf=70000, cf=5000)

PORTS = [(name, "iopin") for name in
         ("vdda", "vss", "code0", "code1", "code2", "code3", "code4", "code5", "ib_ref", "fast", "gyr")]


def entries(p):
    d = []
    # reference and binary mirrors (1.25 uA unit at W 1 um, L 2 um)
    d.append(('nhv', 'MREF', ['ib_ref', 'ib_ref', 'vss', 'vss'], dict(w='16e-6', l='2e-6', ng=4), 'input diode, 16 units at 20 uA'))
    d.append(('nhv', 'MOFS', ['gyr_raw', 'ib_ref', 'vss', 'vss'], dict(w='8e-6', l='2e-6', ng=2), 'offset 10 uA sets gyr at code 0'))
    bits = [('1e-6', '8e-6'), ('1e-6', '4e-6'), ('1e-6', '2e-6'), ('2e-6', '2e-6'), ('4e-6', '2e-6'), ('8e-6', '2e-6')]
    for k, (w, l) in enumerate(bits):
        d.append(('nhv', f'MS{k}', [f'sink{k}', 'ib_ref', 'vss', 'vss'], dict(w=w, l=l), f'bit {k} sink, {0.3125 * 2 ** k:g} uA'))
        d.append(('phv', f'MW{k}', [f'sink{k}', f'code{k}', 'gyr_raw', 'vdda'], dict(w='1e-6', l='0.45e-6'), 'conducts while the bit is low'))
    # load resistor and output filter referred to vdda
    d.append(res('RDAC', 'vdda', 'gyr_raw', p['rdac'], 0.5, '9.5 mV per LSB from 0.3125 uA'))
    d.append(res('RF', 'gyr_raw', 'gyr', p['rf'], 0.5, 'filter, 0.5 us with RDAC and CF'))
    side = round((p['cf'] / 1.5) ** 0.5, 1)
    d.append(('cap', 'CF', ['vdda', 'gyr'], dict(w=f'{side}e-6', l=f'{side}e-6'), 'filter, referred to vdda like the tank'))
    # start-up bypass
    d.append(('phv', 'MFI', ['fast_b', 'fast', 'vdda', 'vdda'], dict(w='1e-6', l='0.45e-6'), 'inverter for the bypass'))
    d.append(('nhv', 'MFN', ['fast_b', 'fast', 'vss', 'vss'], dict(w='0.5e-6', l='0.45e-6'), 'inverter for the bypass'))
    d.append(('phv', 'MBY', ['gyr', 'fast_b', 'gyr_raw', 'vdda'], dict(w='4e-6', l='0.45e-6'), 'shorts RF while fast is high'))
    return d


def devices():
    return [compact(*entry) for entry in entries(D)]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
