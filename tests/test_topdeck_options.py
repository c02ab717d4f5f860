import pytest

from ludref import topdeck


class RecordingSession:
    """Stands in for ngspice: records commands and writes each sweep's table."""

    def __init__(self, workdir, points=None):
        self.workdir = workdir
        self.commands = []
        self.points = points

    def command(self, text):
        self.commands.append(text)
        if text.startswith("wrdata"):
            name = text.split()[1]
            temperatures = range(25, 130, 5) if "hot" in name else range(25, -45, -5)
            if self.points is not None:
                temperatures = list(temperatures)[: self.points]
            rows = [f" {t:.1f}  {0.5 + 1e-6 * t:.9f}" for t in temperatures]
            (self.workdir / name).write_text("\n".join(rows) + "\n")
        return ""


def test_options_are_set_after_each_reset_and_before_each_sweep(tmp_path):
    session = RecordingSession(tmp_path)
    temperatures, voltages = topdeck.temperature_table(session, 13, 2.7, str(tmp_path), "reltol=1e-6")
    assert len(temperatures) == 34 and temperatures[0] == -40 and temperatures[-1] == 125
    resets = [index for index, text in enumerate(session.commands) if text == "reset"]
    sweeps = [index for index, text in enumerate(session.commands) if text.startswith("dc temp")]
    options = [index for index, text in enumerate(session.commands) if text == "option reltol=1e-6"]
    assert len(resets) == len(sweeps) == len(options) == 2
    for reset, option, sweep in zip(resets, options, sweeps):
        assert reset < option < sweep
    assert "alter vdd dc = 2.7" in session.commands


def test_no_options_send_no_option_command(tmp_path):
    session = RecordingSession(tmp_path)
    topdeck.temperature_table(session, 13, 3.3, str(tmp_path))
    assert not any(text.startswith("option") for text in session.commands)


def test_short_sweep_fails(tmp_path):
    session = RecordingSession(tmp_path, points=10)
    with pytest.raises(RuntimeError):
        topdeck.temperature_table(session, 13, 3.3, str(tmp_path), "reltol=1e-6")
