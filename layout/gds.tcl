addpath build/layout
load kd1s_path
gds write build/layout/kd1s_path.gds
quit -noprompt
