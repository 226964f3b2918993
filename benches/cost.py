import resource
import sys


def core_minutes():
    """this process's and its children's CPU time so far, in minutes"""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def run(main, bench, errors):
    """run a bench's main and print its cost; a listed error is printed and exits 1, the cost still printed"""
    try:
        main()
    except errors as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        print(f"{bench}_core_minutes = {core_minutes():.3g}")
        sys.exit(1)
    print(f"{bench}_core_minutes = {core_minutes():.3g}")
