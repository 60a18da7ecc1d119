import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sheet import Sheet

s = Sheet("cells/generators/cp.py")
ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "iref")] + \
    [("ipin", f"icp{k}") for k in range(7, -1, -1)] + \
    [("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"),
     ("iopin", "out"), ("iopin", "dump"), ("opin", "vbn")]
for i, (kind, name) in enumerate(ports):
    s.pin(kind, name, -400, i * 40)

devices = []
col = []
def group():
    global col
    col = []
    devices.append(col)
def fet(*a):
    col.append(("fet",) + a)
def cap(*a):
    col.append(("cap",) + a)

group()
fet("Nreference", "n", "iref", "iref", "vss", "40n", 10, "10 uA reference at 1 uA per fin, 40 nm for mirror accuracy")
for k in range(8):
    fet(f"Nleg{k}", "n", f"leg{k}", "iref", "vss", "40n", 2 ** k, f"code bit {k}, {2**k} uA")
group()
for k in range(8):
    fet(f"Ncode{k}", "n", "pgate", f"icp{k}", f"leg{k}", "20n", 2 ** k, "code switch, scaled with its leg")
group()
fet("Npmaster", "p", "pgate", "pgate", "vdd", "40n", 128, "PMOS master, Icp/128 per fin")
fet("Npcopy", "p", "vbn", "pgate", "vdd", "40n", 128, "copies Icp into the NMOS master")
fet("Nmaster", "n", "vbn", "vbn", "vss", "40n", 128, "NMOS master on vbn, DAC unit is 2 fins")
fet("Ndown", "n", "downsource", "vbn", "vss", "40n", 128, "DN source, 1:1 with master")
fet("Ndownout", "n", "out", "dn", "downsource", "20n", 32, "DN switch, low drop at 215 uA")
fet("Ndowndump", "n", "dump", "dnb", "downsource", "20n", 32, "same as DN switch")
group()
fet("Npup", "p", "upsource", "vbp", "vdd", "40n", 128, "UP source, gate set by the replica loop")
fet("Npupout", "p", "out", "upb", "upsource", "20n", 32, "UP switch, low drop for headroom at 0.5 V")
fet("Npupdump", "p", "dump", "up", "upsource", "20n", 32, "same as UP switch")
fet("Npreplica", "p", "replicaup", "vbp", "vdd", "40n", 32, "replica of UP at one quarter")
fet("Npreplicaswitch", "p", "replica", "vss", "replicaup", "20n", 8, "replica of the UP switch, always on")
fet("Nreplicaswitch", "n", "replica", "vdd", "replicadown", "20n", 8, "replica of the DN switch, always on")
fet("Nreplica", "n", "replicadown", "vbn", "vss", "40n", 32, "replica of DN at one quarter")
cap("Creplica", "vdd", "vbp", "{2p*cscale}", "dominant pole of the replica loop")
def symmetric(prefix, plus, minus, output, tail, pair, load, gain, word):
    # NMOS pair, PMOS diode loads
    group()
    fet(f"N{prefix}tailn", "n", f"{prefix}tailn", "vbn", "vss", "40n", tail, f"{word} tail, Icp times {tail}/128")
    fet(f"N{prefix}minusn", "n", f"{prefix}loadp1", minus, f"{prefix}tailn", "20n", pair, "NMOS pair, works above about 0.3 V")
    fet(f"N{prefix}plusn", "n", f"{prefix}loadp2", plus, f"{prefix}tailn", "20n", pair, "")
    fet(f"N{prefix}loadp1", "p", f"{prefix}loadp1", f"{prefix}loadp1", "vdd", "40n", load, "diode load, low impedance")
    fet(f"N{prefix}loadp2", "p", f"{prefix}loadp2", f"{prefix}loadp2", "vdd", "40n", load, "")
    fet(f"N{prefix}sourcen", "p", output, f"{prefix}loadp2", "vdd", "40n", load * gain, f"sources {gain} times the plus current")
    fet(f"N{prefix}foldp", "p", f"{prefix}foldn", f"{prefix}loadp1", "vdd", "40n", load, "")
    fet(f"N{prefix}foldn", "n", f"{prefix}foldn", f"{prefix}foldn", "vss", "40n", load, "")
    fet(f"N{prefix}sinkn", "n", output, f"{prefix}foldn", "vss", "40n", load * gain, f"sinks {gain} times the minus current")
    # PMOS pair, NMOS diode loads
    group()
    fet(f"N{prefix}tailp", "p", f"{prefix}tailp", "pgate", "vdd", "40n", tail, f"{word} tail, Icp times {tail}/128")
    fet(f"N{prefix}minusp", "p", f"{prefix}loadn1", minus, f"{prefix}tailp", "20n", pair, "PMOS pair, works below about 0.35 V")
    fet(f"N{prefix}plusp", "p", f"{prefix}loadn2", plus, f"{prefix}tailp", "20n", pair, "")
    fet(f"N{prefix}loadn1", "n", f"{prefix}loadn1", f"{prefix}loadn1", "vss", "40n", load, "diode load, low impedance")
    fet(f"N{prefix}loadn2", "n", f"{prefix}loadn2", f"{prefix}loadn2", "vss", "40n", load, "")
    fet(f"N{prefix}sinkp", "n", output, f"{prefix}loadn2", "vss", "40n", load * gain, f"sinks {gain} times the plus current")
    fet(f"N{prefix}foldn2", "n", f"{prefix}foldp", f"{prefix}loadn1", "vss", "40n", load, "")
    fet(f"N{prefix}foldp2", "p", f"{prefix}foldp", f"{prefix}foldp", "vdd", "40n", load, "")
    fet(f"N{prefix}sourcep", "p", output, f"{prefix}foldp", "vdd", "40n", load * gain, f"sources {gain} times the minus current")

symmetric("replica", "replica", "out", "vbp", 2, 4, 2, 2, "replica amplifier")
symmetric("buffer", "out", "dump", "dump", 32, 16, 4, 12, "dump buffer")
cap("Cdump", "dump", "vss", "{2p*cscale}", "holds dump through DAC and pump steps")

ports_set = {n for _, n in ports}
for c, col in enumerate(devices):
    for r, d in enumerate(col):
        x = c * 600
        y = r * 140
        if d[0] == "fet":
            s.fet(x, y, *d[1:])
        else:
            s.cap(x, y, *d[1:])
local = s.nets - ports_set
s.wires(-400, len(ports) * 40 + 100, local)
s.write(sys.argv[1])
