import subprocess
import sys

SOURCE = "build/extracted/jt_core.spice"
TARGET = "build/gds/jt_core.pex.spice"
DRAWN_NX = {"C": 8}  # QA is the only multi-emitter device; every other npn13G2 is drawn with Nx=1


def split_merged(lines):
    """Writes merged parallel npn13G2 groups back as the separate devices that are drawn."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].lower() == "npn13g2":
            nx = int(next(w for w in words if w.lower().startswith("nx=")).split("=")[1])
            drawn = DRAWN_NX.get(words[1], 1)
            if nx > drawn and nx % drawn == 0:
                for k in range(nx // drawn):
                    out.append(" ".join([f"{words[0]}_{k + 1}"] + words[1:6] + [f"nx={drawn}"]))
                continue
        out.append(line)
    return out


if __name__ == "__main__":
    subprocess.run(["signoff", "extract", "signoff/core.toml", "jt_core"], check=True)
    with open(SOURCE) as handle:
        lines = handle.read().split("\n")
    with open(TARGET, "w") as handle:
        handle.write("\n".join(split_merged(lines)))
    sys.exit(0)
