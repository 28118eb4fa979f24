"""Parameters of the slice that the statistical and bit-level models share."""

from dataclasses import dataclass, field

SETTINGS = 32
TRIM_CODES = 16
TEMPERATURES = (-40.0, 25.0, 125.0)


@dataclass
class SliceParameters:
    """One corner and one rate of the slice, as block runs at that corner measure it.

    The CTLE output is y(t) = sum_k b_k * pulse(t - k * UI) with b_k = +1 or -1, t counted from the
    launch of bit 0 at the transmitter, in mV differential at the sampler inputs.

    sampling_phase_ps[temp][setting] is the time from the mean zero crossing of the CTLE output to
    the even sampler's clock edge for each of the 32 delay settings. It is not wrapped, so it rises
    with the setting. The odd sampler fires one UI later, plus odd_phase_error_ps.

    A sampler decides 1 when y + offset > 0, where in the burst state
        offset = ctle_step_mv * (ctle_offset - ctle_zero_code) + trim_step_mv[s] * (trim[s] - 7.5)
                 + sampler_offset_mv[s] + input_offset_mv + noise
    and with cal_en high y and input_offset_mv are zero. Offsets drift with temperature by
    offset_drift_mv_per_c[s] per degree from 25 C, and both steps scale by (1 + step_tempco_per_c * (T - 25)).
    Where trim_code_mv holds a row of 16 rising values for each sampler, the trim term is
    trim_code_mv[s][trim[s]] in place of trim_step_mv[s] * (trim[s] - 7.5), for a DAC whose steps differ.
    noise_mv_rms is the 1 mV rms pin noise referred to the sampler inputs by the front end's gain.

    model/build.py fills these from block runs at the corner on nominal devices: the pulse from the
    channel and the front end's AC run (kept while above 0.1 % of its peak, 1 ps a sample), the DAC
    step and zero code from operating points in the burst state, one trim step for both samplers from
    the even sampler's thresholds at codes 0 and 15, settle_ns from the wake deck, and the sampling
    phases of the run's temperature only. The offsets, their drift, step_tempco_per_c and
    odd_phase_error_ps keep their zero defaults.
    """

    corner: str
    bit_rate: float
    low_power: bool
    boost: int

    pulse_start_ps: float = 0.0
    pulse_step_ps: float = 1.0
    pulse_mv: list = field(default_factory=list)

    sampling_phase_ps: dict = field(default_factory=dict)
    odd_phase_error_ps: float = 0.0

    ctle_step_mv: float = 5.0
    ctle_zero_code: float = 15.5
    trim_step_mv: tuple = (5.0, 5.0)
    trim_code_mv: tuple = ()
    sampler_offset_mv: tuple = (0.0, 0.0)
    input_offset_mv: float = 0.0
    offset_drift_mv_per_c: tuple = (0.0, 0.0)
    step_tempco_per_c: float = 0.0

    noise_mv_rms: float = 1.0
    jitter_ps_rms: float = 4.0
    settle_ns: float = 0.0

    @property
    def unit_interval_ps(self):
        return 1e12 / self.bit_rate
