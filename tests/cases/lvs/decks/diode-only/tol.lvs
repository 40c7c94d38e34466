# A tolerance on a diode class only, as the kit deck has: the MOS devices keep none (0 nm).
class EnDiode < RBA::DeviceClassDiode
  def initialize
    self.equal_parameters = RBA::EqualDeviceParameters::new(parameter_id('A'), 0.0, 0.01)
  end
end
