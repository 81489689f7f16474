from namlay.cli import run

run()
