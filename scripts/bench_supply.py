import concurrent.futures
import pathlib
import resource

import numpy as np

import bench_droop
import bench_pump
import bench_ring
import model_params
import spicerun

PROCESSES = 3

class MeasureError(ValueError):
    pass


# RUNS
def ring_run(folder, header, netlist, band, vctrls):
    """Frequency in GHz of one band at each vctrl of an even row, from one deck sized by a probe
    of band 0 and band 31 at the header's own supply, since a ring cold at 0.6 V runs slower than
    its speed at the corner's supply scaled with the supply (ss, 0.665 V and -40 C).

    Each band gets a deck of its own, because ngspice reads some masks of several bits a
    fraction below their value (458752, bands 16 to 18, as 458752 - 6e-11), and the deck's
    decode then selects bands 0 to 17. A mask of one bit reads exactly."""
    records = bench_ring.sweep(folder, header, netlist, None, [band], vctrls, name="ring", processes=1)
    return bench_ring.assemble(records, [band], [round(v, 6) for v in vctrls])[0]


def t_late_run(folder, header, netlist):
    """The detector's delay in ps with the edges aligned, where late must read 0."""
    record = bench_droop.detector_run(folder, header, netlist, [0.0])[0]
    if record["late"] != 0:
        raise MeasureError("late reads 1 with the edges aligned")
    return record["t_late_ps"]


def drooped_pfd_run(base, header, netlist):
    _, figures = bench_pump.pfd_run(base, header, netlist)
    return figures


def drooped_pump_run(folder, header, netlist):
    """The nominal pump's sweep at the drooped supply, as a pump record."""
    vdd = spicerun.supply_voltage(header)
    printed, vctrl, i_up, i_dn = bench_pump.pump_sweep(folder, header, netlist, pulses=0)
    low, high = model_params.compliance_range(vctrl, i_up, i_dn, vdd)
    return {"vdd_v": vdd, "iref_ua": float(printed["pump_iref_ua"]), "vctrl_v": [float(v) for v in vctrl],
            "up_a": [float(i) for i in i_up], "dn_a": [float(i) for i in i_dn], "compliance_v": [low, high]}


def measure(base, header, netlist, band):
    """The supply table of the model around band, written in base; returns its figures."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    base = pathlib.Path(base)
    vdd = spicerun.supply_voltage(header)
    supplies = model_params.supply_grid(vdd)
    vctrls = [round(v, 6) for v in model_params.supply_vctrls(vdd)]
    bands = model_params.supply_bands(band)
    low = model_params.SUPPLY_LOW * vdd
    low_header = spicerun.header_at(header, low)

    # PFD AND PUMP DROOPED, RINGS AND DETECTOR AT EVERY SUPPLY
    # The PFD deck is the longest run, so it starts first.
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        pfd = pool.submit(drooped_pfd_run, base, low_header, netlist)
        pump = pool.submit(drooped_pump_run, base / "pump", low_header, netlist)
        rings = [[pool.submit(ring_run, base / f"ring_{band}_{k}", spicerun.header_at(header, supply), netlist, band, vctrls)
                  for k, supply in enumerate(supplies)]
                 for band in bands]
        delays = [pool.submit(t_late_run, base / f"detector_{k}", spicerun.header_at(header, supply), netlist)
                  for k, supply in enumerate(supplies)]
        table = np.array([[job.result() for job in row] for row in rings])
        t_late = [job.result() for job in delays]
        pfd_figures, pump_record = pfd.result(), pump.result()

    model_params.write_supply_table(base / model_params.SUPPLY_TABLE, vdd, bands, vctrls, table, t_late, low,
                                    pfd_figures, pump_record)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    at_vdd = supplies.index(vdd)
    middle = len(vctrls) // 2
    figures = {f"t_late_{k}_ps": t for k, t in enumerate(t_late)}
    figures.update({
        "supply_band": band,
        "supply_ring_fall_pct": float((1 - table[bands.index(band), 0, middle] / table[bands.index(band), at_vdd, middle]) * 100),
        "drooped_pfd_up_delay_ps": pfd_figures["pfd_up_delay_ps"],
        "drooped_pfd_dn_delay_ps": pfd_figures["pfd_dn_delay_ps"],
        "drooped_pfd_reset_ps": pfd_figures["pfd_reset_ps"],
        "drooped_compliance_low_v": pump_record["compliance_v"][0],
        "drooped_compliance_high_v": pump_record["compliance_v"][1],
        "supply_cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
    })
    return figures
