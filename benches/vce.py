"""vce: largest collector-emitter voltage of any HBT in the IP.

Command bench. Every npn13G2 under the top level is listed from the netlists, and its Vce is
taken in three cases: a .dc sweep of the average photocurrent over 0 to 500 uA; a 1 GHz,
500 uA peak-to-peak signal on 250 uA at full gain (the first 20 ns, before the gain control can
act); and a 0 -> 500 uA step of the average current and back (16 ps edges), through the offset
loop's recovery. Prints the worst as vce_max_v, and which device and case made it.
"""
import lib
import numpy as np

devs = lib.hbts()
nodes = sorted({n for _, c, e in devs for n in (c, e) if n != "0"})
vec = lambda n: "0" if n == "0" else f"v({n})"   # noqa: E731
save = ".save " + " ".join(f"v({n})" for n in nodes) + "\n"
wr = " ".join(vec(n) for n in nodes)
cases = {
    "dc 0-500 uA": ("Iph 0 j dc 0", "dc Iph 0 500u 10u"),
    "500 uApp at full gain": ("Iph 0 j dc 250u sin(250u 250u 1e9 0)", "tran 2p 20n"),
    "0<->500 uA step": ("Iph 0 j dc 0 pwl(0 0 0.2u 0 0.200027u 500u 3u 500u 3.000027u 0)",
                        "tran 0.2n 6u"),
}
worst = (-1.0, "", "")
idx = {n: k for k, n in enumerate(nodes)}
for k, (case, (stim, an)) in enumerate(cases.items()):
    deck = (f"* vce: {case}\n{lib.header()}{lib.FIXTURE}\n{stim}\n.option method=gear\n{save}"
            f".control\n{an}\nwrdata vce{k}.txt {wr}\n.endc\n.end\n")
    lib.run(f"vce{k}", deck)
    d = lib.data(f"vce{k}.txt")
    v = d[:, 1:]
    if v.shape[1] != len(nodes):
        raise SystemExit(f"vce: {v.shape[1]} columns for {len(nodes)} nodes")
    for path, c, e in devs:
        vc = v[:, idx[c]] if c != "0" else 0.0
        ve = v[:, idx[e]] if e != "0" else 0.0
        m = float(np.max(vc - ve))
        if m > worst[0]:
            worst = (m, path, case)
    print(f"vce: case '{case}': worst so far {worst[0]:.3f} V at {worst[1]}")
print(f"vce: {len(devs)} HBTs; worst {worst[0]:.3f} V at {worst[1]} in case '{worst[2]}'")
print(f"vce_max_v = {worst[0]:.4f}")
