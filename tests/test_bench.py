import threading

import pytest

from tdc.bench import BenchError, spiceinit, write_atomic


def test_atomic_write_under_concurrent_readers(tmp_path):
    path = tmp_path / ".spiceinit"
    texts = ["".join(f"line {k} of version {version}\n" for k in range(400)) for version in range(2)]
    write_atomic(path, texts[0])
    seen, stop = [], threading.Event()

    def reader():
        while not stop.is_set():
            seen.append(path.read_text())

    def writer(version):
        for _ in range(200):
            write_atomic(path, texts[version])
            write_atomic(path, texts[1 - version])

    readers = [threading.Thread(target=reader) for _ in range(3)]
    writers = [threading.Thread(target=writer, args=(version,)) for version in (0, 1)]
    for thread in readers + writers:
        thread.start()
    for thread in writers:
        thread.join()
    stop.set()
    for thread in readers:
        thread.join()
    assert seen
    assert set(seen) <= set(texts)
    assert not [name for name in tmp_path.iterdir() if name.name != ".spiceinit"]


def test_atomic_write_keeps_an_equal_file(tmp_path):
    path = tmp_path / "init"
    write_atomic(path, "a\n")
    before = path.stat().st_mtime_ns
    write_atomic(path, "a\n")
    assert path.stat().st_mtime_ns == before
    write_atomic(path, "b\n")
    assert path.read_text() == "b\n"


def test_spiceinit_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing"):
        spiceinit(tmp_path)
