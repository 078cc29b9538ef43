import threading

from sim import ngspice


def test_spiceinit_is_never_seen_part_written(tmp_path):
    # Runs that share a folder place .spiceinit side by side while others start reading it. Every
    # read must see the whole file, which a copy straight over it does not give.
    source = tmp_path / "source"
    source.write_text("* kit init\n" + "osdi 'model.osdi'\n" * 4000)
    whole = source.read_text()
    folder = tmp_path / "run"
    folder.mkdir()
    ngspice.place_spiceinit(folder, source)
    seen = []
    done = threading.Event()

    def reader():
        while not done.is_set():
            seen.append((folder / ".spiceinit").read_text() == whole)

    def writer():
        for _ in range(200):
            ngspice.place_spiceinit(folder, source)

    threads = [threading.Thread(target=reader)] + [threading.Thread(target=writer) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads[1:]:
        thread.join()
    done.set()
    threads[0].join()
    assert seen and all(seen)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]
