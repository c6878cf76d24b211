"""What every plot script shares: its command line and how it writes its PNG."""
import sys


def finish(figure, axes, output):
    """Grid every axes, then write the figure."""
    for each in axes:
        each.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def command(main, script):
    """Run main(RUN_FOLDER, OUTPUT.png, TITLE) from the command line."""
    if len(sys.argv) != 4:
        raise SystemExit(f"usage: {script} RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
