"""vce: largest collector-emitter voltage of any HBT, over DC, signal and steps of the average."""
import lib
import numpy as np

LIMIT = 1.5


def column(v, node):
    return v[:, idx[node]] if node != "0" else 0.0


# the drawn pair's dummies have collector, base and emitter on gnd
found = lib.hbts()
devs = [dev for dev in found if dev[1] != dev[2]]
print(f"vce: {len(found) - len(devs)} dummy HBTs with the collector on the emitter left out")
nodes = sorted({n for _, c, e in devs for n in (c, e) if n != "0"})
vec = lambda n: "0" if n == "0" else f"v({n})"   # noqa: E731
save = ".save " + " ".join(f"v({n})" for n in nodes) + "\n"
wr = " ".join(vec(n) for n in nodes)
# the light-on and light-off cases carry the PAM4 outer levels (a 1 GHz square of 500 uApp)
# through the step, so fb moves by the step and half the swing before the offset loop acts; the
# square is two pulse trains, so that it is zero at the operating point
SQUARE = ("Isq1 0 j dc 0 pulse(0 250u {t} 27p 27p 0.473n 1n{n})\n"
          "Isq2 0 j dc 0 pulse(0 -250u {t2} 27p 27p 0.473n 1n{n})")
cases = {
    "dc 0-500 uA": ("Iph 0 j dc 0", "dc Iph 0 500u 10u"),
    "500 uApp at full gain": ("Iph 0 j dc 250u sin(250u 250u 1e9 0)", "tran 2p 20n"),
    "0<->500 uA step": ("Iph 0 j dc 0 pwl(0 0 0.2u 0 0.200027u 500u 3u 500u 3.000027u 0)",
                        "tran 0.2n 6u"),
    "light on with 500 uApp": ("Iph 0 j dc 0 pwl(0 0 10n 0 10.027n 500u)\n"
                               + SQUARE.format(t="10n", t2="10.5n", n=""), "tran 5p 0.3u 0 5p"),
    "light off with 500 uApp": ("Iph 0 j dc 500u pwl(0 500u 10n 500u 10.027n 0)\n"
                                + SQUARE.format(t="0", t2="0.5n", n=" 10"), "tran 5p 0.3u 0 5p"),
}
idx = {n: k for k, n in enumerate(nodes)}
peak, above, length = {}, {}, {}

for k, (case, (stim, an)) in enumerate(cases.items()):
    deck = (f"* vce: {case}\n{lib.header()}{lib.FIXTURE}\n{stim}\n.option method=gear\n{save}"
            f".control\n{an}\nwrdata vce{k}.txt {wr}\n.endc\n.end\n")
    lib.run(f"vce{k}", deck)
    d = lib.data(f"vce{k}.txt")
    x, v = d[:, 0], d[:, 1:]
    if v.shape[1] != len(nodes):
        raise SystemExit(f"vce: {v.shape[1]} columns for {len(nodes)} nodes")
    for path, c, e in devs:
        vce = column(v, c) - column(v, e)
        peak[path, case] = float(np.max(vce))
        if an.startswith("tran"):
            above[path, case] = lib.meas.time_above(x, vce, LIMIT)
            length[case] = x[-1] - x[0]
    top = max(devs, key=lambda dev: peak[dev[0], case])[0]
    print(f"vce: case '{case}': worst {peak[top, case]:.3f} V at {top}")

# worst case of each device, then the three worst devices
worst = {path: max(cases, key=lambda case: peak[path, case]) for path, _, _ in devs}
ranked = sorted(worst, key=lambda path: (-peak[path, worst[path]], path))
print(f"vce: {len(devs)} HBTs; the three worst, with their time above {LIMIT} V in the transient cases")
for path in ranked[:3]:
    case = worst[path]
    times = ", ".join(f"{1e9 * above[path, c]:.2f} ns of {1e9 * length[c]:.0f} ns in '{c}'" for c in length)
    print(f"vce:   {peak[path, case]:.3f} V  {path}  in '{case}'; above {LIMIT} V: {times}")
print(f"vce_max_v = {peak[ranked[0], worst[ranked[0]]]:.4f}")
