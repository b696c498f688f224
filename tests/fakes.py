# ---------------------------------------------------------------------------
# fakes.py  stand-in tools on PATH for tests
# ---------------------------------------------------------------------------


def fake_tool(tmp_path, monkeypatch, name, script):
    fake = tmp_path / "bin" / name
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
