import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sheet import Sheet

s = Sheet("cells/generators/qnc_dac.py")
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbn"), ("ipin", "fire"), ("ipin", "en")] + \
    [("ipin", f"code{k}") for k in range(7, -1, -1)] + \
    [("ipin", "load"), ("iopin", "out"), ("iopin", "dump")]
for i, (kind, name) in enumerate(ports):
    s.pin(kind, name, -400, i * 40)

kit = lambda cell: f"{cell}_ASAP7_75t_L.sym"

# register and enable
for k in range(8):
    y = k * 160
    s.prim(0, y, kit("DFFHQNx1"), f"xregister{k}",
           [("vss", 0, 60), ("vdd", 0, -60), ("load", -60, -20), (f"code{k}", -60, 0), (f"notheld{k}", 60, -20)],
           f"bit {k} register, loads on the rising edge of load" if k == 0 else None)
    s.prim(300, y, kit("NOR2xp33"), f"xselect{k}",
           [("vss", 0, 60), ("vdd", 0, -60), (f"notheld{k}", -60, -20), ("disable", -60, 0), (f"select{k}", 60, -20)],
           "select is the held bit and en, from QN" if k == 0 else None)
s.prim(300, 8 * 160, kit("INVx1"), "xdisable",
       [("vss", 0, 60), ("vdd", 0, -60), ("en", -60, -20), ("disable", 60, -20)])

# fire gating
s.prim(600, 0, kit("NAND2xp5"), "xgate",
       [("vss", 0, 60), ("vdd", 0, -60), ("fire", -60, -20), ("en", -60, 0), ("idle", 60, -20)],
       "fire only while en is high")
s.prim(600, 160, kit("INVx2"), "xfireout",
       [("vss", 0, 60), ("vdd", 0, -60), ("idle", -60, -20), ("steerout", 60, -20)], "drives the out switch")
s.prim(600, 320, kit("INVx2"), "xfiredump",
       [("vss", 0, 60), ("vdd", 0, -60), ("steerout", -60, -20), ("steerdump", 60, -20)], "drives the dump switch")

x = 1000
s.fet(x, 0, "Nout", "n", "out", "steerout", "tail", "20n", 128, "up to 4 Icp at the density of the DN switch, so the sources keep their drain voltage")
s.fet(x, 140, "Ndump", "n", "dump", "steerdump", "tail", "20n", 128, "same as the out switch")
for k in range(8):
    s.fet(x + 600, k * 140, f"Nselect{k}", "n", "tail", f"select{k}", f"source{k}", "20n", 2 ** (k + 1),
          "code switch, one fin per source fin for a drop of a few mV")
    s.fet(x + 1200, k * 140, f"Nsource{k}", "n", f"source{k}", "vbn", "vss", "40n", 2 ** (k + 1),
          f"{2 ** k} unit{'s' if k else ''} of Icp/64, 2 fins per unit against 128 in the master")

# dump feed
s.fet(x + 1800, 0, "Nfeedsense", "n", "feedmirror", "vbn", "feedenable", "40n", 4, "Icp/32 from the master")
s.fet(x + 1800, 140, "Nfeedenable", "n", "feedenable", "en", "vss", "20n", 4, "en low stops the feed")
s.fet(x + 1800, 280, "Nfeeddiode", "p", "feedmirror", "feedmirror", "vdd", "40n", 2, "")
s.fet(x + 1800, 420, "Nfeed", "p", "dump", "feedmirror", "vdd", "40n", 128, "feeds 2 Icp, the idle current at code 128, so the dump buffer only takes the difference")

s.wires(-400, len(ports) * 40 + 100, s.nets - {n for _, n in ports})
s.write(sys.argv[1])
