# ------------------------------------------------------------------
# measured.py: run a measurement script and read its figures
# ------------------------------------------------------------------


def run_main(main, capsys, folder, *options):
    code = main([str(folder), *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err
