#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables
from tables import DatasheetError

ROOT = Path(__file__).resolve().parents[2]
RST_OPENING = ".. generated {name}: written by doc/datasheet/generate.py from a sign-off run, do not edit"
RST_CLOSING = ".. end of generated {name}"
MD_OPENING = "<!-- generated {name}: written by doc/datasheet/generate.py from a sign-off run, do not edit -->"
MD_CLOSING = "<!-- end of generated {name} -->"


def lines_of(run, configuration, block=""):
    data = tables.read_configuration(ROOT / "signoff" / f"{configuration}.toml")
    rows = tables.rows_of(data, block)
    pending = tables.read_pending(ROOT / "signoff" / "pending", configuration)
    values = tables.read_values(Path(run) / "spec" / "values.csv")
    return tables.collect(rows, values, pending, tables.benches_with_extracted_blocks(run))


def run_sentence(name, noise_run):
    text = (f"These figures come from run {name}, which is ``signoff run signoff/ginger_peak.toml`` and "
            f"``signoff run signoff/peak_detector.toml``")
    if noise_run:
        text += ", with the noise breakdown from ``make noise-breakdown CORNER=typical``"
    return text + "."


def main():
    parser = argparse.ArgumentParser(description="datasheet tables and plots from a sign-off run")
    parser.add_argument("run", help="folder of signoff run signoff/ginger_peak.toml")
    parser.add_argument("--block-run", required=True, help="folder of signoff run signoff/peak_detector.toml")
    parser.add_argument("--noise-run", help="folder of the noise_breakdown bench at typical")
    parser.add_argument("--run-name", required=True, help="the run's name or commit, written into the page")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args()
    if not args.run_name.strip():
        raise DatasheetError("the run needs a name (RUN_NAME)")

    # TABLES
    lines = lines_of(args.run, "ginger_peak") + lines_of(args.block_run, "peak_detector", "peak_detector")
    page_path = ROOT / "doc" / "datasheet.rst"
    readme_path = ROOT / "README.md"
    page = page_path.read_text()
    readme = readme_path.read_text()
    sentence = run_sentence(args.run_name, args.noise_run)
    page = tables.replace_region(page, "run", sentence, RST_OPENING, RST_CLOSING)
    page = tables.replace_region(page, "characteristics", tables.rst_table(lines), RST_OPENING, RST_CLOSING)
    page = tables.replace_region(page, "pending", tables.pending_list(lines) or "None.", RST_OPENING, RST_CLOSING)
    readme = tables.replace_region(readme, "details", tables.details(args.run, args.run_name), MD_OPENING, MD_CLOSING)
    page = tables.replace_region(page, "details", tables.details(args.run, args.run_name), RST_OPENING, RST_CLOSING)
    readme = tables.replace_region(readme, "results", sentence.replace("``", "`") + "\n\n" + tables.markdown_table(lines),
                                   MD_OPENING, MD_CLOSING)

    # PLOTS
    # Plots are drawn before either page is written, so a missing waveform leaves both pages as they were.
    if not args.no_plots:
        if not args.noise_run:
            raise DatasheetError("the noise plot needs --noise-run")
        import plots
        plots.draw_all(Path(args.run), Path(args.noise_run), args.run_name, ROOT / "doc")

    page_path.write_text(page)
    readme_path.write_text(readme)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"generate.py: {error}", file=sys.stderr)
        sys.exit(1)
