"""Pass sample words through the real picker in Icarus."""
import argparse
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "picker_replay.sv", ROOT / "rtl" / "picker.sv"]
WORD_MASK = (1 << 64) - 1


def replay(words, acquire_words, workdir, half_rate=False):
    """Every picker output, one dict per input word.

    Keys: index, valid, data, strobe, e, edge_sum, edge_count, bit_edges and
    last_edge (-1 when the word has no bit edge).
    """
    words = list(words)
    for value in words:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= WORD_MASK:
            raise ValueError(f"sample word {value!r} is not a 64-bit unsigned int")
    if isinstance(acquire_words, bool) or not isinstance(acquire_words, int):
        raise TypeError("acquire_words must be an int")
    if not 0 <= acquire_words <= len(words):
        raise ValueError(f"acquire_words {acquire_words} is outside 0..{len(words)}")
    if not words:
        raise ValueError("no sample words")
    if not isinstance(half_rate, bool):
        raise TypeError("half_rate must be a bool")

    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    words_path = workdir / "words.hex"
    out_path = workdir / "picked.txt"
    binary = workdir / "picker_replay.vvp"
    words_path.write_text("".join(f"{value:016x}\n" for value in words))
    if out_path.exists():
        out_path.unlink()

    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not binary.exists():
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+words={words_path}", f"+out={out_path}",
                          f"+acquire={acquire_words}", f"+half={int(half_rate)}"],
                         capture_output=True, text=True, cwd=workdir)
    if run.returncode != 0 or f"REPLAY_DONE {len(words)}" not in run.stdout:
        raise RuntimeError(f"picker replay failed:\n{run.stdout}\n{run.stderr}")

    rows = read_picked(out_path)
    if len(rows) != len(words):
        raise RuntimeError(f"picker replay returned {len(rows)} words for {len(words)}")
    return rows


def read_picked(path):
    """Rows of a picker replay's output file, checked for form and order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no picker output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        try:
            index, valid, data, strobe, slot, edge_sum, edge_count, bit_edges, last_edge = fields
            row = {"index": int(index), "valid": valid == "1", "data": int(data, 16),
                   "strobe": strobe == "1", "e": int(slot), "edge_sum": int(edge_sum),
                   "edge_count": int(edge_count), "bit_edges": int(bit_edges),
                   "last_edge": int(last_edge)}
        except ValueError as error:
            raise ValueError(f"{path}:{number + 1}: garbled picker row {line!r}") from error
        if row["index"] != number or valid not in "01" or strobe not in "01" or not 0 <= row["e"] < 8:
            raise ValueError(f"{path}:{number + 1}: garbled picker row {line!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no picker rows")
    return rows


def run_picker(words, acquire_words, workdir, half_rate=False):
    """16-bit data words completed after acquisition, data[0] the oldest bit.

    At half rate a data word is completed on every other input word.
    """
    return [row["data"] for row in replay(words, acquire_words, workdir, half_rate)
            if row["valid"] and row["strobe"]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words", type=pathlib.Path, help="text file, one 64-bit hex sample word a line")
    parser.add_argument("--acquire", type=int, required=True, help="words of phase acquisition")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="run folder")
    parser.add_argument("--half-rate", action="store_true", help="eight samples a bit (4 Gb/s)")
    args = parser.parse_args()
    words = [int(line, 16) for line in args.words.read_text().split()]
    for data in run_picker(words, args.acquire, args.out, args.half_rate):
        print(f"{data:04x}")


if __name__ == "__main__":
    main()
