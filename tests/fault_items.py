#!/usr/bin/env python3
import argparse
import sys

from case_rate import InputError, read_items


def caught(clean, fault, item):
    """True when the item passes clean and it, or an item under it, fails with the fault."""
    before = [status for name, status in clean if name == item]
    if not before:
        raise InputError(f"the clean report has no item {item}")
    if any(status != "pass" for status in before):
        return False, f"{item} does not pass without the fault"
    after = [(name, status) for name, status in fault if name == item or name.startswith(item + "/")]
    failed = [name for name, status in after if status == "fail"]
    if failed:
        return True, f"{item} passes without the fault and fails with it ({', '.join(sorted(set(failed)))})"
    if not after:
        return False, f"the fault report has no item {item}"
    return False, f"{item} does not fail with the fault ({', '.join(sorted({s for _, s in after}))})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="a planted fault turns a passing item into a failing one")
    parser.add_argument("--clean", required=True, help="report.json of the run without the fault")
    parser.add_argument("--fault", required=True, help="report.json of the run with the fault")
    parser.add_argument("item", help="CHECK:ITEM, for example drc:case01")
    args = parser.parse_args(argv)

    try:
        check, separator, item = args.item.partition(":")
        if not separator or not check or not item:
            raise InputError(f"{args.item} is not CHECK:ITEM")
        found, why = caught(read_items(args.clean, check), read_items(args.fault, check), item)
    except InputError as error:
        print(f"fault items: {error}", file=sys.stderr)
        return 2
    print(f"fault items: {'caught' if found else 'not caught'}: {check}:{why}")
    return 0 if found else 1


if __name__ == "__main__":
    sys.exit(main())
