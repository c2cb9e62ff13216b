"""Fit compensation coefficients to decision records and write them for the coefficient port.

    python3 -m model.fit_command RECORDS.txt OUT.txt

Record file format (plain text, one item a line, blank lines and lines starting with # ignored):

| Line | Content |
|---|---|
| first | the title `laiqor decision records 1` |
| `rate HZ` | sample rate of every record, a positive number |
| `samples N` | samples in every record, a power of two |
| `record fit BIN DBFS` | starts a training record of a coherent sine at bin BIN (odd, below N/2) |
| `record test BIN DBFS` | starts a record that is only scored, never fitted |
| sample line | the ten decisions d1..d10 of one sample, each -1, 0 or 1, separated by spaces |

Each record line is followed by exactly N sample lines. At least one fit record and one test record
are required, and the largest bin of every record's redundant sum (DC left out) must be the bin it
states. The command fits on the fit records, prints the rank and cut-off, and prints SFDR and SNDR
of every test record before and after compensation with the quantized coefficients.

OUT.txt receives the 54 coefficients as signed decimal integers, one a line, in the order that the
coefficient port loads them: pattern 0 to 26, and for each pattern c_p and then s_p. Any file error
or failed fit ends the command with a message and exit status 1.
"""

import sys
from pathlib import Path

import numpy as np

from . import compensation, converter, spectrum
from .fit import FitError, Record, fit

TITLE = "laiqor decision records 1"


class RecordFileError(Exception):
    pass


def peak_bin(d):
    """Largest bin of the spectrum of the redundant sum, DC left out."""
    power = spectrum.power_spectrum(converter.redundant_sum(d))
    power[0] = 0.0
    return int(np.argmax(power))


def parse(text):
    """Fit and test records from the text of a record file."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise RecordFileError("empty file")
    if lines[0][1] != TITLE:
        raise RecordFileError(f"line {lines[0][0]}: expected the title '{TITLE}'")

    header = {}
    position = 1
    for key in ("rate", "samples"):
        if position >= len(lines):
            raise RecordFileError(f"missing '{key}' line")
        number, line = lines[position]
        words = line.split()
        if len(words) != 2 or words[0] != key:
            raise RecordFileError(f"line {number}: expected '{key} VALUE'")
        try:
            header[key] = float(words[1]) if key == "rate" else int(words[1])
        except ValueError:
            raise RecordFileError(f"line {number}: '{words[1]}' is not a number") from None
        if key == "rate" and not (np.isfinite(header[key]) and header[key] > 0):
            raise RecordFileError(f"line {number}: rate {words[1]} is not a positive number")
        position += 1
    samples = header["samples"]
    if samples < 64 or samples & (samples - 1):
        raise RecordFileError(f"samples {samples} is not a power of two of at least 64")

    records = {"fit": [], "test": []}
    while position < len(lines):
        number, line = lines[position]
        words = line.split()
        if len(words) != 4 or words[0] != "record" or words[1] not in records:
            raise RecordFileError(f"line {number}: expected 'record fit|test BIN DBFS'")
        try:
            bin, level = int(words[2]), float(words[3])
        except ValueError:
            raise RecordFileError(f"line {number}: bad bin or level") from None
        if bin % 2 == 0 or not 0 < bin < samples // 2:
            raise RecordFileError(f"line {number}: bin {bin} is not odd and below Nyquist ({samples // 2})")

        block = lines[position + 1:position + 1 + samples]
        if len(block) < samples:
            raise RecordFileError(f"line {number}: record has {len(block)} of {samples} samples")
        rows = [line.split() for _, line in block]
        for (row_number, _), row in zip(block, rows):
            if len(row) != converter.DECISIONS or any(word not in ("-1", "0", "1") for word in row):
                raise RecordFileError(f"line {row_number}: expected ten decisions of -1, 0 or 1")
        records[words[1]].append((number, Record(np.array(rows, dtype=np.int64), bin, level)))
        position += 1 + samples

    # the tone of each record, once the file's structure has been read
    for number, record in records["fit"] + records["test"]:
        peak = peak_bin(record.d)
        if peak != record.bin:
            raise RecordFileError(f"line {number}: record states bin {record.bin}, but its spectral peak "
                                  f"is at bin {peak}")

    for kind in records:
        if not records[kind]:
            raise RecordFileError(f"no '{kind}' record")
    return header, [record for _, record in records["fit"]], [record for _, record in records["test"]]


def format_records(fit_records, test_records, rate=converter.SAMPLE_RATE):
    """Text of a record file, the inverse of parse."""
    samples = (fit_records or test_records)[0].d.shape[0]
    parts = [TITLE, f"rate {rate:g}", f"samples {samples}"]
    for kind, records in (("fit", fit_records), ("test", test_records)):
        for record in records:
            parts.append(f"record {kind} {record.bin} {record.level_dbfs:g}")
            parts.append("\n".join(" ".join(map(str, row)) for row in record.d))
    return "\n".join(parts) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m model.fit_command RECORDS.txt OUT.txt")
    source, target = Path(argv[0]), Path(argv[1])
    try:
        header, fit_records, test_records = parse(source.read_text())
    except OSError as error:
        sys.exit(f"fit_command: cannot read {source}: {error.strerror}")
    except RecordFileError as error:
        sys.exit(f"fit_command: {source}: {error}")

    try:
        result = fit(fit_records)
    except FitError as error:
        sys.exit(f"fit_command: fit failed: {error}")
    quantized = compensation.quantize(result.c, result.s)

    print(f"{len(fit_records)} fit records, {len(test_records)} test records at {header['rate']:g} Hz")
    for line in result.summary_lines():
        print(line)
    for line in quantized.saturated:
        print(f"saturated: {line}")
    for record in test_records:
        before, after = spectrum.decision_figures(record.d, record.bin, quantized)
        tone = record.bin * header["rate"] / record.d.shape[0]
        print(f"test bin {record.bin} ({tone / 1e3:.2f} kHz) at {record.level_dbfs:g} dBFS: "
              f"SFDR {before.sfdr_dbc:.2f} -> {after.sfdr_dbc:.2f} dBc, "
              f"SNDR {before.sndr_db:.2f} -> {after.sndr_db:.2f} dB")

    try:
        target.write_text("\n".join(str(value) for value in quantized.load_order()) + "\n")
    except OSError as error:
        sys.exit(f"fit_command: cannot write {target}: {error.strerror}")
    print(f"wrote {compensation.PATTERNS * 2} coefficients to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
