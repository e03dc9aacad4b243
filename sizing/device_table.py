"""The --devices option that every sizing script shares: its device table, one device a line.

Each script keeps DEVICES as rows of (cell, instance, model, W, L, nf, reason); tests/test_sizes.py
holds cells/ to these lines. A diode's area and perimeter stand in W and L.
"""


def parse_or_list(parser, devices, model_prefix="sky130_fd_pr__", columns="W, L and nf"):
    """Add --devices to the parser and parse; with --devices print the table and return None."""
    parser.add_argument("--devices", action="store_true",
                        help=f"list cell, instance, model, {columns} of every device, one a line")
    args = parser.parse_args()
    if not args.devices:
        return args
    for cell, name, model, width, length, fingers, _ in devices:
        print(f"{cell} {name} {model_prefix}{model} {width:g} {length:g} {fingers}")
    return None
