"""Writes the case Liberty files of this folder from the hand model of the case cells."""

from pathlib import Path

from agstix import char, handcheck

HERE = Path(__file__).resolve().parent
COMMAND = "PYTHONPATH=. .venv/bin/python tests/cases/handcheck/write_liberty.py"
REFERENCE = 1.1
OTHER = 2.0

# cell, area, output pin, function and drive
CELLS = (("agstix_case_1", 5.4432, "Y", "!A", 1), ("agstix_case_2", 9.072, "X", "A", 2))


def values(first: float, second: float) -> str:
    """A 2 x 2 table whose reference entry, the last, is second and whose other entries are first."""
    return f'"{first:.4g}, {first:.4g}", \\\n            "{first:.4g}, {second:.4g}"'


def table(kind: str, loads: str, other: float, reference: float) -> str:
    return f"""        {kind} (energy_template_2x2) {{
          index_1 ( \\
            "0.0186, 0.0966" \\
          );
          index_2 ( \\
            "{loads}" \\
          );
          values ( \\
            {values(other, reference)} \\
          );
        }}"""


def cell_group(name: str, area: float, output: str, function: str, drive: int, corner: str) -> str:
    model = handcheck.load_model(name, HERE / f"{name}.cdl", HERE / f"{name}.spice", HERE / "kit", handcheck.CORNERS[corner])
    load = char.load_index(drive)[char.REFERENCE[1]]
    energies = handcheck.hand_energies(model, load * 1e-12)

    # hand energies of each edge in pJ, the load's C V^2 left out of the rising one as rise_power leaves it out
    rise, fall = (energies.rise - energies.load_energy) * 1e12, energies.fall * 1e12
    difference = handcheck.hand_difference(model) * 1e12
    loads = f"0.001, {load:g}"
    return f"""  cell ({name}) {{
    area : {area:g};
    pin (A) {{
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }}
    pin ({output}) {{
      direction : output;
      function : "{function}";
      max_capacitance : {load:g};
      internal_power () {{
        related_pin : "A";
{table("rise_power", loads, REFERENCE * fall + OTHER * difference, REFERENCE * rise)}
{table("fall_power", loads, REFERENCE * fall, REFERENCE * fall)}
      }}
    }}
  }}"""


def library(corner_name: str) -> str:
    corner = char.load_corners()[corner_name]
    title = handcheck.CORNERS[corner_name].title
    cells = "\n".join(cell_group(*cell, corner_name) for cell in CELLS)
    return f"""/* {corner.library}: the hand-check case cells at {title}, a test input for the edge
   difference in the form of agstix char's Liberty with 2 x 2 energy tables. The reference entry holds
   {REFERENCE:g} times the hand energy of each edge and every other entry a difference of {OTHER:g} times the hand figure.
   Written by {COMMAND} */
library ({corner.library}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : {corner.vdd:g};
  nom_temperature : {corner.temp:g};
  power_lut_template (energy_template_2x2) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \\
      "0.0186, 0.0966" \\
    );
    index_2 ( \\
      "0.001, 0.0234" \\
    );
  }}
{cells}
}}
"""


def main():
    for corner_name in ("typ", "slow"):
        path = HERE / f"{char.load_corners()[corner_name].library}.lib"
        path.write_text(library(corner_name))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
