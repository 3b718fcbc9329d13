import sys

from macro import BenchError, Session, corner_from_env, deck, figure, judge, kept_code
from search import search
from sequences import pattern_program


def main():
    corner = corner_from_env()
    first, _ = search(corner)
    code = kept_code(first)
    program = pattern_program(corner.vdd, code)
    session = Session(corner.folder, "pattern", deck(corner, program, "fesram pattern", q_start=0xFFFF),
                      program.stop)
    try:
        session.advance(program.stop)
        wave = session.snapshot()
    finally:
        session.close()
    results = judge(wave, program.ops, corner.vdd, previous=0xFFFF)
    for result in results:
        if result["errors"]:
            print(f"{result['op'].label}: {result['errors']} wrong bits", file=sys.stderr)
    figure("trim_code", code)
    figure("errors", sum(result["errors"] for result in results))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        sys.exit(1)
